# Widths clipped by PHASE in the mismatch runs

In the first whole sign-off run, two of the 30 mismatch samples of the dnl testbench at the slow corner gave a smallest step of -0.007 ns. In sample 12 code 0 came out at 998 ns against 609 ns nominal, which is the comparator's offset (about 7 mV sigma, not stored yet), and codes 13 to 15 all ended at 3454 ns. The testbench held PHASE low for 3.5 us, and PHASE rising ended those pulses, so equal widths read as zero steps.

The testbench now runs on a 6 us period with PHASE low for 4.5 us, so the longest mismatched width at slow (about 3.8 us) is measured whole. The 30 samples then give a smallest step of 70.7 ns.
