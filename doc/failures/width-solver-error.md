# Widths that moved with the solver's tolerances

The dnl testbench, run as first committed at ff, 0 C and 1.0 V, gave 412.9, 484.7 and 623.0 ns at codes 0 to 2 and 1959.7 ns at code 15, a DNL of 0.34 LSB. A run with every step at 0.5 ns or less gave 413.3, 518.4, 623.4 and 1992.5 ns and a DNL of 0.006 LSB. With steps of up to 50 ns the solver took the pulse end of some codes in one step, as it had in the loop testbench.

The width testbenches (dnl, the trim bench's pulse runs and the tester's step in the loop bench) now share the loop bench's breakpoint guard, moved into `benches/solver_guard.inc`. With it the default tolerances and steps of up to 100 ns agree with the fine fixed-step run within 1.2 ns at every code, at ff, 0 C, 1.0 V and at the slow corner (`make convergence` records the comparison).
