# READY window from the DAC's diode

READY's window now reads a copy of the DAC's bias diode, a PMOS with its gate on IX_DAC, in place of the copy of I_X through mirror_x. With copies of 0.42/20 um window_low never rose, so READY stayed low, and with 2/20 um window_high never fell at slow (copies of the startup testbench's deck with the window nodes saved, `signoff sim` at slow on the schematic, working state before commit ed9e794). The narrow-width loss described in "Narrow current copies off their width ratio" is large at 0.42 um. Copies of 1/20 um let READY rise at 50.4 us at slow, with window_high held up by the injector's overshoot until between 20 and 30 us. Their trip points against I_X/I_H have not been measured with a DC run as the earlier copies' were.
