# Loop testbench over its CPU budget

The first loop deck (trapezoidal, default tolerances, 20 ns largest step) took about 110 s of CPU for the first 140 us, which projects to about 10 minutes for the whole 840 us against a budget of 4. Each cycle spent about 2500 of its 3800 time points in the switch node's ringing after the pulse, at about 130 ns period (VSW near 4 pF against 100 uH, Q near 800), and each time point cost about 3 ms for the 430 transistors of the timer.

KLU, reltol 3e-3 and a 100 ns largest step bring one run to about 3.6 minutes at tt, with the solver guard around each pulse end included. VSW now carries about 6 pF, the top of its range, which lengthens the ringing period to about 150 ns. The first solver guard, keyed to the latch clock alone, ran at 2 GHz for several us during the supply ramp, where the clock sits high, and made the first 80 us five times slower. The guard is now gated by READY.
