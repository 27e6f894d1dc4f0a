# False solutions under KLU

In the whole sign-off run on the storage timer with the pair's offset, the loop testbench at the slow corner and 60 mV stopped with "CODE reads 7.870 in cycle 1". The code bits were scaled by the largest VDD of the run, and VDD had risen from 0.800 to 0.813 V at 293.4 us and stayed there, with 1.2 mA flowing back into the 10 Ohm supply resistor. The pulse that followed ran on to an inductor current of -30 mA.

A rerun that kept every node from 293 to 294 us showed the cause. In one 55 ns step, while the storage timer's output was just starting to rise and nothing had switched, a node between two R_L segments of the extracted DAC went to -13 kV and then to -33 kV, VTH to 1.82 V, and the DAC's bias nodes above VDD. The kit's res_xhigh_po body has a voltage coefficient that turns its resistance negative at a few hundred volts across it, so once the solver had stepped there, the negative segment held the node and the solution stayed consistent. VDD was fed from VTH through the DAC's PMOS junctions.

The same deck to 300 us with KLU replaced by the default sparse solver, and again with KLU at the default reltol, stayed on the rails (VDD never above 0.800 V). The loop deck now runs without KLU at its looser reltol of 3e-3, which was also the faster of the two (207 against 232 s of CPU to 300 us). The code bits are scaled by the ideal supply source instead of VDD, and the measurement fails with a plain message when VTH leaves the rails by more than 0.1 V, so a false solution can no longer read as a bad code.

The same solver gave the width testbenches short pulses. In the 30-sample dnl run at slow, samples 21 and 3 ended one pulse hundreds of ns early (code 15 at 1380 ns, code 12 at 2015 ns) with STOP and CEIL both low at the pulse end, so neither the comparator nor the ceiling had ended it. Sample 21 rerun from the same deck and seed without KLU gave every width in order (2884 ns at code 15). A sample of the storage timer on the ramp current ended code 15 at 1586 ns with KLU and at 2966 ns without it. Every width deck (dnl, first_pulse and the pulse runs of the trim and dnl testbenches) now runs without KLU. Sample 3 rerun without KLU still ended code 12 early, after a storage of 1.1 us, which is the storage timer's failure, not the solver's.
