# First pulse after READY long while the ramp mirror's gate slewed

The first pulse after READY at code 15 came out 1.17% longer than the settled width at tt, against the 1% row (0.21% at slow and 0.56% at fast, and 1.45, 0.50 and 0.69% at code 0). These are the figures of `signoff sim signoff/delaytrim.toml first_pulse --corner C` on commit 09af057.

We saved the ramp mirror's gate (IH_RAMP, the ramp cell's IBIAS) and the ramp in a copy of that testbench's deck at tt and code 15. The first ramp rose at 0.0645 V/us against 0.0652 V/us in the later pulses, 1.1% slow, and the gate was still 0.85 mV above its final level at READY (36.3 us). The gate holds every diode and output unit of the trim mirror, about 5 pF. It starts at VDD, and the hp core's sink is all that pulls it down, so while the diode is off it slews at about 20 mV/us (I_H over the gate's capacitance). It came within 10 mV of its level only 30 us after the supply started and then settled with a time constant near 2.6 us, so at READY it was still in that tail. The four output units that feed the storage timer (XMTM0 to XMTM3) add about 4% to the gate's area and lengthen the tail. With an ideal 9.6 nA source into ITIMER in their place, the same deck gave 0.89%, so fewer copies alone would have left almost no margin.

## Fix

XMinjr in iref, an NMOS of 0.42/1 um on the start node like the cores' own injectors, pulls IH_RAMP below its level during the supply ramp. Once start falls at the end of the ramp, the diode carries more than I_H and brings the gate back within a few microseconds, so the gate is settled long before READY (0.09 mV above its final level at tt). The injector is off after start-up, since start then sits at VSS. The storage timer and READY's delay are unchanged. With L = 2 um the errors were about the same, but READY came 0.45 us later at slow, and 1.1 and 2.3 us later at 4 and 8 um (startup testbench).

| Figure on commit c7983ad (before, on 09af057) | tt | slow | fast |
|---|---|---|---|
| first pulse error, code 15 (1.17, 0.21, 0.56% before) | 0.27% | 0.29% | 0.49% |
| first pulse error, code 0 (1.45, 0.50, 0.69% before) | 0.28% | 0.16% | 0.59% |
| READY in the first_pulse testbench (36.3, 51.9, 31.9 us before) | 36.1 us | 52.0 us | 31.8 us |
| reference settling, ref_startup (32.4, 41.7, 27.9 us before) | 29.8 us | 41.1 us | 27.5 us |
| storage timer trip after PHASE rises, trimmed die (TRIM 7, 2, 13) | 9.47 to 9.51 us | 11.19 to 11.41 us | 8.08 to 8.43 us |

The first two rows come from `signoff sim signoff/delaytrim.toml first_pulse --corner C`, the third from the same runs, and the fourth from `signoff sim signoff/delaytrim.toml startup --corner C`. The trip is the rise of the comparator's store signal after each PHASE rise, in both PHASE highs of the trim testbench's pulse runs on the trimmed die at 0.8 and 1.0 V (`signoff sim signoff/delaytrim.toml trim --corner C`, with PHASE and `xtimer.xcmp.store` saved in a copy of each run's deck). The trip has at least 3.6 us of margin before PHASE falls at 15 us. The trim rows, ref_startup and ref_stability at the three corners and the four powerup rows at tt stay met. The loop testbench, whose first PHASE fall at 55 us is the nearest to READY at slow, settles within 9, 8 and 8 cycles at slow, tt and fast, and the largest turn-off current is 0.95, 0.87 and 1.08 mA (`signoff sim signoff/delaytrim.toml loop --corner C`, both TEG voltages).

## What is left

At slow the first pulse is now 0.29% short. The DAC's own mirror gate (IX_DAC) slews in the same way and is still 0.18 mV above its final level at READY, so the threshold starts 0.46 mV low. At fast the first pulse is 0.49% long because the xhp core has not finished its start-up tail (its NMOS gate is 0.32 mV above its final level at READY). The DAC's current is then high, and the threshold at the start of the pulse is 0.86 mV above the settled pulses'. These are figures from copies of the first_pulse decks at code 15 with the nodes saved. An injector on IX_DAC would act on the slow case alone, and the fast case is what READY's delay already waits for (see First pulses after READY too long).
