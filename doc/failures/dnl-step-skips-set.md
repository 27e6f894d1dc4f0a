# Pulses lost to the time step

With a 5 ns largest time step the dnl testbench lost every second pulse, and with gear integration it lost all of them. The set pulse inside pulse_control, between enable rising and late_b falling, lasts only a few ns, and the solver stepped over it. The testbench now limits the step to 2 ns and uses gear integration, which gives all 16 pulses.
