# Trim range one third of its design

The first ramp moved the trim units onto the input side through NMOS switches, on the assumption that the mirror's diode node sat near 0.45 V. At 2 nA a unit it sits at 0.59 V at the typical corner, so the switches had 0.31 V of gate drive less the body effect, and the units never joined the input side. The mirror factor f(TRIM) reached only 1.32 at TRIM 15 instead of 1.83.

Each input-side switch is now a transmission gate whose PMOS has L = 4 um. The measured f(TRIM) now follows ((40 + T)/(60 - T))/(40/60) within 0.2% at the typical corner, 1.2% at ss, 0 C and 0.8 V and 2.5% at ff, 70 C and 1.0 V, each at TRIM 15 (operating points with the ramp held at 0.1 V).
