# Width drift left by the rest of the timer

The first share of res_xhigh_po in `R_H` was sized from the two model cards alone. res_high_po moves +2.41% from 27 to 70 C and -1.29% at 0 C, res_xhigh_po's body -10.1% and +6.9%, so about 17.5% of `R_H` in res_xhigh_po cancels `R_H`'s own drift to within 0.2% at both ends. With that share the drift bench gave a code-15 width 1.33% long at 70 C and 0.50% short at 0 C with the share at the card's factor (3.17% and -1.76% in the plain run, `signoff sim signoff/delaytrim.toml drift --corner tt` on a copy of commit 5aca8b9 with the share in place).

The plain run with the share in place should have shown 0.825 of `R_H`'s drift, about +2.0% and -1.1%, so the rest of the timer adds about +1.2% at 70 C and -0.7% at 0 C on its own. The plan's budget had put the whole drift on res_high_po. We did not split that rest further. The DAC's and the ramp's mirrors, the beta multipliers' departure from weak inversion and `t_d` all move a little with temperature, and ngspice keeps every one of them.

## Fix

The share was sized from the whole timer's drift instead. Raising it moves the width by about -0.125% at 70 C and +0.082% at 0 C for each percent, so 26% nulls both ends together. `R_H` is now eight res_high_po segments of 0.35/59.87 um and two res_xhigh_po segments of 1.41/57.47 um, and its replica in the IH_RAMP sink the same at 0.968 of the length. The trimmed code-15 width then moves +0.25% at 0 C and +0.24% at 70 C with the share at the card's factor, and the tester aims 0.12% short to split that evenly (drift bench at tt on commit cd521e3, width_drift row). In the plain run, which is what every other row sees, the width moves -1.63% at 0 C and +2.99% at 70 C.

## Again with the DAC's larger units

The DAC's 3.5/20 um units (see "DAC bias too slow for READY with larger units") brought a drift of their own. With the 26% share the code-15 width moved +0.56% at 0 C and -0.56% at 70 C at the card's factor, against the row's 0.5% (drift bench at tt in a whole `signoff run` on commit 94285dc, and +0.26% and +0.23% on a copy of it with the DAC and iref of commit 40fd47d). A DC run of the DAC alone from an ideal 40 nA bias (a deck of the old and new DAC side by side, not kept) puts most of it there: VTH at code 15 rises 0.55% from 27 to 70 C with the new units, 0.88% with the old ones. The same -0.125% and +0.082% a percent of share give 20.6%. `R_H` is now eight segments of 0.35/64.30 um and two of 1.41/45.98 um, a share of 21%, and its replica 0.35/62.24 and 1.41/44.48 um. The width then moves +0.11% at 0 C and +0.11% at 70 C at the card's factor (-1.39% and +2.29% plain), and the tester aims 0.06% short (`signoff sim signoff/delaytrim.toml drift --corner tt` on the cells of commit 6c7b888 with the start-up injector still at 4 um, which the settled widths do not see).

The cascodes that later went onto the DAC's units (see "Supply term back with the DAC's larger units") took most of that DAC drift away again. With the 21% share and the cascoded schematic DAC, the width moved +0.37% at 0 C and -0.18% at 70 C at the card's factor (drift bench at tt, `--schematic`, commit 6e9d573), and the same rule of thumb gave 18%. `R_H` is now eight segments of 0.35/66.49 um and two of 1.41/40.00 um, and its replica 0.35/64.36 and 1.41/38.70 um. With the cascoded DAC drawn and extracted, the width moves +0.16% at 0 C and +0.14% at 70 C at the card's factor (-1.14% and +2.03% plain), the supply term is 0.065%, and the tester aims 0.08% short (`signoff sim signoff/delaytrim.toml drift --corner tt` on the cells that set the share, with the drawn DAC of commit 9515e1a).

Every figure at the card's factor in this note took res_xhigh_po's body at -2.47e-3/K. The card gives -1.47e-3/K, at which the 18% share offsets about half of the drift (datasheet, Temperature and supply).
