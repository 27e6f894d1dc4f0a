# Pulses lost to the time step

With a 5 ns largest time step the dnl testbench lost every second pulse, and with gear integration it lost all of them. The set pulse inside pulse_control then lasted only a few ns, and the solver stepped over it. A 2 ns step gave all 16 pulses at 65 thousand time points. With the set pulse since widened to 16 ns or more, the testbench runs at a 4 ns step with gear integration. A 10 ns step quantizes the widths to about 10 ns, which is too coarse for a DNL figure.
