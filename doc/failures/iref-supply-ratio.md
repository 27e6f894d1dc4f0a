# I_X/I_H moving with the supply

With 4/8 NMOS and 6/6 PMOS units, I_X rose 4.1% and I_H 3.6% from 0.8 to 1.0 V at tt. At the outputs, into PMOS diode loads, the ratio moved 1.4%, against the 0.5% that the delay budget gives the supply from the 0.9 V trim point. A sweep of the lengths showed that the xhp core follows the drain voltage of its NMOS and the hp core that of its PMOS mirror.

The xhp NMOS units are now 7/14, the hp NMOS units 12.5/10 and both PMOS mirrors have L = 8 um. Both cores then rise 3.1% over the supply range, and the ratio of the output currents moves by less than 0.01%. With the real DAC and ramp as loads it moves 0.05% from 0.9 to 0.8 V.
