# Ramp mirror gain moving with the supply

The delay budget gives the supply 0.5% of the width from the 0.9 V trim point, but after trim the width moved 1.5 to 1.9% between 0.8 and 1.0 V at every corner, and code 15 reached 4.65% at slow and 1.0 V. The scale deck (`benches/scale_blocks.sp`) at tt put it on the ramp mirror, whose gain rose 2.45% from 0.8 to 1.0 V, against 0.43% for the DAC and nothing for I_X/I_H. The output units, 1.4/4 um, see the whole supply step on their drains, while the diode's drain follows its gate.

The mirror's units are now 2/8 um on the input side and 2.6/8 um on the output side, four times the area at the same W/L, which halves their output conductance and their mismatch. The gain now rises 1.38%, and the trimmed width moves 0.8 to 1.3% over the supply range. The ceiling's copies of the bias went to L = 8 um with the units, and its level devices were resized, because wide copies do not follow a narrow diode's narrow-width shift. A cascode on the mirror's output would take the rest, and the supply line stays open.
