# Ceiling detector across the corners

The first ceiling compared the ramp with the threshold of a long NMOS against a unit current, so it followed the NMOS threshold and ended a missed pulse after 9.4 us at the slow corner. It now compares a capacitive tap of the ramp with a level made by ramp-mirror units in res_xhigh_po. Three faults were met on the way.

The first level was 33 mV, a fifth of the plan, because the 1/4 um mirror units carry about 2 nA each. The comparator's PMOS pair cannot work with its gates that low, and the ceiling came out at 4.4 us at tt and 8.0 us at fast. The level is now 40 units' worth into 3.5 MOhm, about 0.13 V.

With a 20 nA tail and the second stage's 2/2 um gate on its output, the first stage slewed at about 0.3 V/us and tripped a microsecond late. The tail is now 60 nA, switched on with RUN, and the second stage's NMOS is 1/1 um.

At fs the pulse ended 37 ns after it started. CEIL never rose. A 16 ns step at the end of pulse_control's set pulse had flipped its latch back, with every input of the holding gate high. The ceiling testbench now has the breakpoint guard at the pulse start that the width testbenches use, and the ceiling's comparator is also held off for its first half microsecond, because its mirror diode starts from zero with the tail. Over the three corners and the seven crossings the ceiling now ends a missed pulse after 3.03 to 5.82 us.
