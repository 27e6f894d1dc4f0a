# Offset testbench with an ideal timer current

The offset, comparator, yield and storage-loop testbenches fed the comparator's ITIMER from an ideal 9.6 nA source. An ideal source has no compliance, and before AZ rises nothing else holds ITIMER, so the operating point put it at 193 V (offset testbench at slow, nominal die, on 5aca8b9). AZ also rose together with the supply ramp, so the detector settled during the ramp. In the 30-sample run at slow (`signoff sim signoff/delaytrim.toml offset --corner slow --samples 30` on 5aca8b9) storage began 3.5 to 4.9 us into AZ high, one sample at the supply ramp itself, where the timer in the whole circuit starts it about 11.4 us into PHASE high at slow. The row's 0.361 mV sigma came from that run.

The testbenches now feed ITIMER through a PMOS copy of the ramp's XMTM unit (2.6/8 um, mult and m of 4) from a 9.6 nA bench source, and AZ rises 1 us after the supply ramp. The nominal die at slow then starts storage 11.44 us into AZ high (`signoff sim ... offset --corner slow --samples 0`), against 11.45 us in a pulse run of the whole timer at slow, TRIM 2. Over the 30 fixed seeds storage starts 10.2 to 12.9 us into AZ high. The storage-loop testbench takes its operating point from the same copy, with ITIMER near VDD.

With the storage as short as in the timer, the comparator of 5aca8b9 gives 0.294 mV sigma at slow over the same 30 seeds (on a copy of the tree with that comparator). With 1 pF on VTH (note "VTH kicked at the start of storage") it gives 0.268 mV, and 2 pF gave 0.269 mV. Three changes to the bias diode and the sinks did not help on the same seeds: the bias diode at 16/8 um in place of 8/4 um gave 0.282 mV, that diode with the sink diode at 16/2 um gave 0.579 mV, and the sink diode at 4/0.5 um broke the stored mirror's gain (17.7 mV). The diode and sinks are unchanged.
