# Width drift left by the rest of the timer

The first share of res_xhigh_po in `R_H` was sized from the two model cards alone. res_high_po moves +2.41% from 27 to 70 C and -1.29% at 0 C, res_xhigh_po's body -10.1% and +6.9%, so about 17.5% of `R_H` in res_xhigh_po cancels `R_H`'s own drift to within 0.2% at both ends. With that share the drift bench gave a code-15 width 1.33% long at 70 C and 0.50% short at 0 C with the share at the card's factor (3.17% and -1.76% in the plain run, `signoff sim signoff/delaytrim.toml drift --corner tt` on a copy of commit 5aca8b9 with the share in place).

The plain run with the share in place should have shown 0.825 of `R_H`'s drift, about +2.0% and -1.1%, so the rest of the timer adds about +1.2% at 70 C and -0.7% at 0 C on its own. The plan's budget had put the whole drift on res_high_po. We did not split that rest further. The DAC's and the ramp's mirrors, the beta multipliers' departure from weak inversion and `t_d` all move a little with temperature, and ngspice keeps every one of them.

## Fix

The share was sized from the whole timer's drift instead. Raising it moves the width by about -0.125% at 70 C and +0.082% at 0 C for each percent, so 26% nulls both ends together. `R_H` is now eight res_high_po segments of 0.35/59.87 um and two res_xhigh_po segments of 1.41/57.47 um, and its replica in the IH_RAMP sink the same at 0.968 of the length. The trimmed code-15 width then moves +0.25% at 0 C and +0.24% at 70 C with the share at the card's factor, and the tester aims 0.12% short to split that evenly (drift bench at tt on commit cd521e3, width_drift row). In the plain run, which is what every other row sees, the width moves -1.63% at 0 C and +2.99% at 70 C.
