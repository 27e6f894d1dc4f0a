# Ceiling detector across the corners

The first ceiling compared the ramp with the threshold of a long NMOS against a unit current, so it followed the NMOS threshold and ended a missed pulse after 9.4 us at the slow corner. It now compares a capacitive tap of the ramp with a level made by ramp-mirror units in res_xhigh_po. Three faults were met on the way.

The first level was 33 mV, a fifth of the plan, because the 1/4 um mirror units carry about 2 nA each. The comparator's PMOS pair cannot work with its gates that low, and the ceiling came out at 4.4 us at tt and 8.0 us at fast. The level is now 40 units' worth into 3.5 MOhm, about 0.13 V.

With a 20 nA tail and the second stage's 2/2 um gate on its output, the first stage slewed at about 0.3 V/us and tripped a microsecond late. The tail is now 60 nA, switched on with RUN, and the second stage's NMOS is 1/1 um.

At fs the pulse ended 37 ns after it started. CEIL never rose. A 16 ns step at the end of pulse_control's set pulse had flipped its latch back, with every input of the holding gate high. The ceiling testbench now has the breakpoint guard at the pulse start that the width testbenches use, and the ceiling's comparator is also held off for its first half microsecond, because its mirror diode starts from zero with the tail. Over the three corners and the seven crossings the ceiling now ends a missed pulse after 3.03 to 5.82 us.

A design review of that detector then showed two faults. Its level came from ramp-mirror units, whose current is I_H over 40 + TRIM, so on a trimmed die the ceiling did not follow the width, and with its 4/1 um pair's offset (about 9 mV sigma) a die at ff and 70 C could end a code-15 pulse before the comparator at about -3.2 sigma. Its branches were switched with RUN, and their drain steps pulled the ramp mirror's gate down through the gate-drain capacitance, so code 0 ended up to 10 ns early. The detector now has its own bias, a quarter copy of I_H from iref (IB_CEIL), so its level is I_H times R and follows the trim. It stays biased between pulses (about 0.12 uA), because with a switched tail its larger 8/2 um pair and 24/4 um load took microseconds to charge after each RUN rise, which the first attempt showed as ceilings of 2.6 to 3.3 us. Over the three corners and the seven crossings it now ends a missed pulse after 3.3 to 5.6 us at TRIM 7.
