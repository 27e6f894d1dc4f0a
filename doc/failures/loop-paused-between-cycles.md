# Loop run paused between cycles

The loop testbench first ended its run early from ngspice's control script. It set `stop when time > T` at the end of every cycle from the eighth on, read the last eight codes with `meas`, and either ended there or deleted the stop and called `resume`. At tt and 60 mV (`signoff sim signoff/delaytrim.toml loop --corner tt --at vteg=0.06`, on the cells of commit 5aca8b9) it ended after 15 cycles with the same codes and settle_cycles of 8, but every code-1 pulse after the first pause came out 4.4 ns shorter than in the whole 20-cycle run (629.5 against 633.9 ns), and the turn-off current of those cycles moved from -0.41 to -0.37 mA. The code-0 pulses did not move.

The same deck with the pause put off to the last cycle gave the whole run's widths within 0.1 ns, so the resume itself moved the solution, not the added rail source or stop conditions. We did not find which state the resume disturbs. The search, the solver guard and the code bridges are all XSPICE event models, and each pause fell 0.5 us into a PHASE high, while the comparator starts its storage.

The testbench now never resumes. A hold monitor of XSPICE flops beside the search shifts the code of each cycle through three stages at every PHASE rise and raises HELD once six cycles in a row have matched the code of two cycles before, which is eight cycles within two adjacent codes. A single `stop when` on HELD ends the run 0.5 us after that PHASE rise. The same tt run then ended after 15 cycles with every width within 0.4 ns of the whole run and the turn-off current at 0.8535 against 0.8536 mA.
