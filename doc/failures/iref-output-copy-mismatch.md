# Reference ratio mismatch from the output copies

Over 30 mismatch samples at the slow corner, I_X/I_H had 6.45% sigma (I_X 6.24%, I_H 2.96%) against the 1% or so that the spare trim range leaves. Four times the area on both PMOS mirrors brought it only to 4.6%.

We found each device group's share by running the same 30 seeds with one group's mismatch cut by four (mult = 16 on its kit devices, which the models read as 16 times the area for matching only). In the xhp core the PMOS mirror gave 5.4% of I_X, the NMOS pair 3.0% and the output sink 1.8%. The hp core's mirror gave 2.3% of I_H and its sink 1.5%. The resistors gave nothing that 30 samples can see.

The mirror's share was about three times what its offset does to the core alone. The output sink copied the NMOS diode, whose current is the K-unit side's times the PMOS mirror's ratio, so the ratio error reached I_X in full and only its 1/ln(K) part through the core. The sink's own offset was divided by n*U_T alone.

Each output is now a replica of its core's K-unit side, with eight units and its own copy of R_X or R_H. The mirror's error now arrives only through the core, and the replica's offset is divided by n*U_T plus I*R. Its resistor segments are 3% shorter than the core's, which puts the tt currents back at 40.7 and 100.4 nA. The same 30 samples give I_X/I_H 2.29% (I_X 2.10%, I_H 0.96%), now set by the xhp mirror (1.6%) and NMOS pair (1.3%) and the hp mirror (0.6%).
