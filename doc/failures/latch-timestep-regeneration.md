# Latch regeneration resolved the wrong way by the solver

In the first latch testbench the StrongARM read VSW 0.29 V above VOUT as "not early", so the decision threshold came out at 2.5 mA. The regeneration took about 100 ps, and with the power stage in the circuit the solver stepped across it at up to 0.2 ns. With a 0.05 ns largest step the same circuit decided correctly.

The StrongARM devices were lengthened (input pair and cross-coupled NMOS 1/0.5, PMOS 0.42/1, tail 0.42/1), which slows the decision to about 1 ns. The threshold is now the same with 0.2 ns and 0.05 ns steps (0.022 mA at tt).

The closed-loop testbench met the same fault at its own settings (steps up to 50 ns, reltol 2e-3). At 150 mV the search walked from code 8 down to codes 5 to 7 and ended with 2.8 mA at turn-off, because the latch read "not early" below about 2.8 mA, and the latch testbench at those settings put the threshold at 5.4 mA. The solver's charge tolerance does not see the small logic nodes, and it took the whole pulse end (comparator, pulse_control, PGATE and the latch decision) in one 17 ns step. A guard on the latch clock alone came too late for that reason.

The loop testbench now puts breakpoints every 5 ns from the ramp coming within 10 mV of VTH until 30 ns after STOP and CEIL have fallen, and every 1 ns for 30 ns after PGATE starts to rise, through XSPICE elements that load no node. The latch testbench at the coarse settings, with breakpoints every 1 ns for 20 ns after the latch clock, gives 0.022 mA at tt and 0.114 mA at slow, as with fine steps. With the guard the loop at 150 mV, tt, dithers between codes 8 and 9 with +0.12 and -1.02 mA at turn-off, and at 60 mV between codes 0 and 1 with +0.81 and -0.46 mA.
