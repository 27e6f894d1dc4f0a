# Break-before-make delay spread over the corners

The first break-before-make delay charged a MOS capacitor through a 0.42/8 PMOS. It gave 32 ns at ff, 1.0 V and 70 C, 62 ns at tt and 205 ns at ss, 0.8 V and 0 C. The inductor empties through the PMOS body diode during that dead time, at about 16 mA/us into 1.0 V, so 200 ns would have moved the zero crossing at 60 mV below code 0.

The delay is now an RC of res_high_po (0.35/165) and a 6 x 6 um MIM capacitor, charged through a PMOS switch and emptied by an NMOS while PHASE is high, and the first squaring inverter is skewed to trip low. PMOS_ON now rises 14 ns after PHASE falls at ff, 1.0 V, 70 C, 21 ns at tt and 42 ns at ss, 0.8 V, 0 C. RUN and the ramp start after the same delay, so it does not enter the pulse width.
