# Sizing

`gmid.py` sweeps nfet_01v8_lvt and pfet_01v8_lvt in ngspice at tt and 27 C and writes the gm/ID tables in `tables/`. `first_cut.py` derives the first-cut values from those tables and the delay equation: the slope factor, `R_X` and `R_H` of the two beta multipliers, `N0` from the comparator's measured `t_d`, `R_L`, the ramp slope, `I_R` and the extra mirror ratio `k`, and the bias of the DAC and ramp mirror units. `make sizing` runs all three scripts, and the tables are generated files.

## Resistor temperature coefficients in ngspice

`res_tc.py` runs a 0.35 x 100 um resistor of each kind at 0, 27 and 70 C and compares the result with the coefficients in the kit's model card (`tables/res_tc.csv`).

| Device | ngspice, 0 C | ngspice, 70 C | Model card, 0 C | Model card, 70 C |
|---|---|---|---|---|
| res_xhigh_po | 1.0000 | 1.0000 | 1.0687 | 0.8987 |
| res_high_po | 0.9873 | 1.0239 | 0.9872 | 1.0241 |

Values are relative to 27 C. ngspice drops the body coefficient of res_xhigh_po, because its body is a behavioural resistor, so it simulates flat over temperature where the card gives -10% from 27 to 70 C. The timer uses res_xhigh_po only in the ratio `R_L/R_X`, where the coefficient cancels on silicon as well. res_high_po keeps its +5.1e-4/K, which moves the width by +2.4% at 70 C and -1.3% at 0 C, and the trim aims 0.55% short to split that drift.
