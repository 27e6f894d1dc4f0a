# Sizing

`gmid.py` sweeps nfet_01v8_lvt and pfet_01v8_lvt in ngspice at tt and 27 C and writes the gm/ID tables in `tables/`. `first_cut.py` derives the first-cut values from those tables and the delay equation: the slope factor, `R_X` and `R_H` of the two beta multipliers, `N0` from the comparator's measured `t_d`, `R_L`, the ramp slope, `I_R` and the extra mirror ratio `k`, and the bias of the DAC and ramp mirror units. `make sizing` runs all three scripts, and the tables are generated files.

## Resistor temperature coefficients in ngspice

`res_tc.py` finds every resistor instance in `cells/`, runs each size at 0, 27 and 70 C with 0.1 V across it, and compares the result with the coefficients in the kit's model card (`tables/res_tc.csv`, which names the instances of each size). The body coefficients are kept in `delaytrim/resistors.py`, which the drift bench uses too.

| Device | ngspice, 0 C | ngspice, 70 C | Model card, 0 C | Model card, 70 C |
|---|---|---|---|---|
| res_xhigh_po, every size | 1.0000 | 1.0000 | 1.0415 | 0.9421 |
| res_high_po, every size | 0.9873 | 1.0238 | 0.9872 | 1.0241 |

Values are relative to 27 C. ngspice drops the body coefficient of res_xhigh_po in the combined library that the scripts load, because its body is a behavioural resistor there, so it simulates flat over temperature where the card gives -5.8% from 27 to 70 C. In `R_L/R_X`, the DAC's load over the xhp core's resistor, the coefficient cancels on silicon as well. `R_H` and its replica in the output sink carry an 18% share of res_xhigh_po, which offsets part of res_high_po's drift. ngspice cannot show that, so the drift bench scales the share by the card's factor (see the datasheet's temperature section). The ramp's cascode resistor and the ceiling's level resistor are res_xhigh_po whose coefficient moves only a bias or the ceiling's trip. The res_high_po in the comparator, pulse_control and zcs_latch sets delays of a few tens of ns.
