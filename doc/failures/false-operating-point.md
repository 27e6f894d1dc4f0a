# Operating point lost in a mismatch sample

In the first whole sign-off run, sample 29 of the 30 mismatch runs of the dnl testbench at the slow corner stopped with "4.77955e+231, 2 out of range for ^" in the body of R_L (res_xhigh_po) in the DAC. The deck began with an operating point at a supply of 0 V, and a Newton iteration of that operating point drove the resistor's voltage-dependent body expression out of range. ngspice then went on with gmin stepping, but the error voids the run.

Every testbench that starts from a supply ramp (dnl, startup, powerup, ceiling, loop, supply and the trim runs) now starts its transient with `uic`, so all nodes start at 0 V together with the supply and no operating point is solved. The typical-corner figures of those testbenches did not move.
