# Closed loop on an untrimmed die

The first loop testbench held TRIM at 7 at every corner. At slow, 0.8 V and 0 C that die runs about 1.2 times long (code 0 near 600 ns), so at 60 mV even code 0 ends after the zero crossing, and the search walked down to 0 and stayed there. The approach cycle at code 1 already lay inside the settled pair 0 and 1 and gave 2.19 mA at turn-off, against the 2.0 mA limit.

A product die is trimmed before it runs, so the loop testbench now runs the tester's procedure first (widths at codes 0 and 15 at 27 C and 0.9 V, TRIM picked by `delaytrim.trim`) and then the 20 cycles at the corner with that TRIM. At slow and 60 mV TRIM 2 is picked, and the turn-off current after settling is 1.14 mA.
