# Comparator delay above the budget

The first comparator, with a 1 uA burst tail and a PMOS second stage sized four times the mirror, gave 206 ns from the ramp crossing to OUT at the typical corner and 70 mV/us. Most of the time went into slewing the large gate of the second stage from the collapsed level of x2.

The second stage was made the size of the mirror device, so that it trips where the first stage balances, the sinks' cascode bias was raised to hold them near 0.1 V, and the burst tail was raised to 1.5 uA with the sink, cascode and second-stage bursts in proportion. The delay is now 99 to 115 ns at 70 mV/us over the three corners. A trial with an NMOS second stage was rejected because its trip point moved with the NMOS threshold and spread the delay from 69 to 199 ns.
