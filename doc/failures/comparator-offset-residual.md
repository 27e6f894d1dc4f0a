# Trip error left after storage

The first working storage, on XM8's gate alone, left 0.71 mV sigma of trip error at the slow corner (30 samples, 70 mV/us, VTH = 0.1 V) against the 0.37 mV bound. A slow ramp of 7 mV/us showed a quarter of that, so nearly all of it was spread of the delay. The second stage tripped up to 56 mV above the level at which x2 balances, and that extra swing differed from die to die. Once the second stage stored its own trip point on a coupling capacitor, the residual was still 0.79 mV. Shifting one device's threshold at a time by 10 mV then showed that the spread came from the bias diode, the sink diode and the sinks. The fold's branch currents are the small excess of the sinks over half the tail, so their mismatch moves the stored mirror's gain by tens of percent.

The bias diode and its copies are now 4 um long (32 um2 for the diode), the sink diode and sinks are four times wider, and the sinks carry 5/4 of the tail instead of 3/4. The residual is 0.24 mV sigma and the delay 77 ns at the slow corner. The sinks' extra current costs about 2 uA during the burst.
