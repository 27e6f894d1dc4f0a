# First pulses after READY too long

The first_pulse testbench puts its first PHASE fall 0.1 us after READY and compares that pulse with the width the same run settles to. With a 7 x 7 um `Csettle` the first pulse was 2.3% long at code 0 and 1.8% at code 15 at tt, and 3.4% and 2.7% at fast, against 2% and 1%. READY rose 29.5 us after the supply started at tt, while IX_DAC still carried 41.1 nA against its final 40.3 nA. The start-up drives the xhp core to about 350 nA at the end of the supply ramp, and the core's large NMOS gates then relax with a time constant near 5 us. The DAC's threshold follows that tail, so the width does too. The ratio window of READY cannot see a 2% error, and the settling delay ended before the tail had.

`Csettle` is now 10 x 10 um, which moves READY to 45 us at tt, 71 us at slow and 35 us at fast. The first pulse is then within 0.19% of the settled width at code 0 and 0.06% at code 15 at every corner. The start-up itself is unchanged, so the overshoot and the slower READY remain. A start-up that stops injecting into the xhp core earlier would remove the cause and give back the time.
