# No pulse in the power-up run at tt and slow

The first powerup runs started no pulse at tt and slow, although READY was high at the PHASE falls at 55 and 95 us. In pulse_control a pulse is set while enable is already high and late_b is not yet low, and that overlap lasts only 2.5 ns at tt and 8 ns at slow. With 10 ns steps and the default truncation-error tolerance, ngspice stepped over it. A run with 1 ns steps and a run with `trtol=1` both set RUN, the latter with 1.55 us pulses at tt, so the deck now uses `trtol=1`, at about 33 s a run. The set pulse is narrow for silicon as well, since a slower NAND input or more wire load on late_b would shorten it further.
