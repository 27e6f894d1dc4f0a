# Supply term back with the DAC's larger units

With the ramp mirror on its low-voltage cascode, the trimmed code-15 width moved -0.20% at 0.8 V and +0.22% at 1.0 V against 0.9 V (supply_term 0.42%, drift bench at tt on commit cd521e3). After the DAC's units went to 3.5/20 um for the matching of their steps, it moved -0.33% and +0.35% (0.68%, drift bench in a whole `signoff run` on commit 94285dc). A copy of that tree with the DAC and iref of commit 40fd47d gave 0.42% again, so the change came from the DAC.

A DC run of the DAC alone from an ideal 40 nA bias at tt (a deck of the two DACs side by side, not kept) showed the cause. VTH at code 15 rose 0.81% from 0.8 to 1.0 V with the new units, against 0.60% with the old. The bias diode sits at its own source-gate drop, about 0.45 V, while the units' drains sit at VTH, so every supply step lands on the units' drains alone. Their current moves about 4% per volt there, even at L = 20 um. The same difference in drain voltage also gave the DAC a temperature coefficient of its own, +0.55% from 27 to 70 C.

## Fix

Every unit and every diode unit now has a 3.5/1 um cascode (3.71/1 um for the diode) with its gate on IBIAS. Its W/L is 20 times the unit's, so the units and the diode all sit about 0.1 V below VDD at their drains (0.124 to 0.135 V at ss, 0 C and 0.8 V, where the cascodes' drains keep 0.3 V of headroom above VTH). In the same DC run, VTH at code 15 now moves 0.20% from 0.8 to 1.0 V and 0.27% from 0 to 70 C. On the whole timer, with the schematic DAC, supply_term fell to 0.11% (`signoff sim signoff/delaytrim.toml drift --corner tt --schematic` on commit 6e9d573). The cascodes are drawn at the ends of every array column, and the drift needed a smaller share of res_xhigh_po in `R_H` (see "Width drift left by the rest of the timer").
