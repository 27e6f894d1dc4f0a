# Timing noise of the pulse end

The pulse ends when the ramp crosses VTH and the comparator trips. A noise voltage `v` at the comparator's inputs at that moment moves the end of the pulse by `v / slope`, where the slope is that of the trimmed die (the DAC's step over 133.3 ns). ngspice has no periodic noise analysis and its devices are silent in transient, so the figures here are an estimate from `.noise` at the operating point of the crossing, made by the noise testbench.

## Method

Every block is held where it sits at the crossing. The comparators are at the decision (AZ low, burst bias on) with both inputs at the code-0 or code-15 threshold, and a huge inductor across each store switch sets the balance of the storage in DC without loading the stores in the sweep. The DACs run at codes 0 and 15, each with a comparator's INN on VTH. The ramp mirror runs at the TRIM that the trim bench picks (7 at tt, 3 at slow) into `C_R` with a comparator's INP on it. The reference runs on replicas of its loads, and its currents at the corner are copied into the bias sources.

Each term is a noise voltage at the comparator's input, filtered by the comparator's own response from INP to o2, normalised at 1 kHz. Its noise bandwidth is 2.6 MHz at tt and 2.5 MHz at slow (56.6 and 50.9 dB of gain). The comparator's `t_d` (77 to 98 ns) is close to the time constant of that response, so we treat the comparator as a linear filter at the crossing. The spectra run from 1 Hz to 1 GHz at 100 points a decade. Starting them at 1 kHz instead lowers the jitter by 0.2% (the same testbench swept from 1 kHz, tt, a247c93), so the choice of the lower end hardly matters.

| Term | Weight on its spectrum | Why |
|---|---|---|
| comparator | `4 sin^2(pi f T)`, `T` = crossing time + 30 ns | offset storage subtracts the noise held at the end of storage, which removes the 1/f noise (corner near 10 kHz) and doubles the white noise power |
| DAC and reference into VTH | comparator filter alone | storage puts both inputs on VTH, so it holds none of the threshold's noise |
| ramp mirror and reference into the ramp | `4 sin^2(pi f t_x)`, `t_x` = VTH / slope | the ramp starts from its reset, so this is the mirror's current noise integrated up to the crossing, which grows with the width |
| ramp reset | `sqrt(kT / C_R)` | the reset switch leaves it on `C_R` when RUN rises |

The held sample gets the decision's filter too. The first storage loop crosses at 1.69 MHz at tt and 1.60 MHz at slow with 130 deg of margin, a noise bandwidth of about 2.6 MHz (`signoff sim signoff/delaytrim.toml storage_loop --corner tt`, and `--corner slow`, on a247c93).

## res_xhigh_po

The body of res_xhigh_po is a behavioural resistor, which ngspice leaves silent in `.noise`. The testbench checks this on every run against `4kTR` at 1 to 2 kHz. A copy of R_L (four segments of res_xhigh_po) gives 0.029 of the expected noise voltage, which is the share of its contact heads (about 740 Ohm of 0.89 MOhm), while a res_high_po resistor gives 1.000. R_L, the reference's R_X and the resistor of its I_X output copy are therefore each given an ideal resistor of the copy's value at the corner, shorted, whose noise current is injected across them. R_L's share equals `4kTR` (121 nV/sqrt(Hz) at tt) over 1.6 to 1.8 MHz, the threshold node's pole combined with the comparator's filter.

## Results

Runs on commit a247c93 with the drawn DAC extracted and the other blocks on their schematics: `signoff sim signoff/delaytrim.toml noise --corner tt` and `signoff sim signoff/delaytrim.toml noise --corner slow --at trim=3`.

| Term, uV rms at the comparator's input | tt, code 0 | tt, code 15 | slow, code 0 | slow, code 15 |
|---|---|---|---|---|
| comparator, less its held sample | 218 | 220 | 227 | 235 |
| DAC transistors into R_L | 87 | 227 | 79 | 213 |
| R_L | 162 | 155 | 158 | 155 |
| reference's I_X into VTH | 30 | 187 | 28 | 172 |
| ramp mirror, reset to crossing | 29 | 90 | 24 | 76 |
| reference's I_H into the ramp | 17 | 84 | 16 | 76 |
| ramp reset | 43 | 43 | 39 | 39 |
| slope of the trimmed die, mV/us | 65.1 | 65.1 | 56.7 | 56.7 |
| width jitter, ns rms | 4.5 | 6.4 | 5.2 | 7.2 |

The ramp at the chosen TRIM gives 65.0 mV/us at tt and 56.6 mV/us at slow from its current over `C_R` (2.20 and 2.47 pF), which confirms the trimmed slope. At fast with TRIM 13 the jitter is 5.1 ns at code 0 and 6.4 ns at code 15 (`--corner fast --at trim=13`).

At code 0 the comparator sets most of the jitter (3.3 ns at tt). The threshold's noise grows with the code, since the DAC's bias diode and the reference's I_X reach every unit alike, so at code 15 it weighs as much as the comparator. The jitter is 0.9% of the width at code 0 and 0.26% at code 15 at tt. It is a random term of every pulse, on top of the per-die random terms of the datasheet's error budget.

## What the estimate leaves out

- The comparator is linear about its balance in this estimate. Its second stage's regeneration and the OUT gate are left out, as are the noise of pulse_control and the power stage's gate drive after OUT.
- The comparator's bias noise (IB_CMP) moves its delay rather than its balance, so `.noise` at the balance does not see it.
- The held sample is given the decision's filter, and the charge that the store switches inject as they open is taken as noiseless.
- The supply and the substrate are quiet, the die is nominal (no mismatch), and no transient run with noise sources sized from these spectra checks the estimate.
