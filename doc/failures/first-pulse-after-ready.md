# First pulses after READY too long

The first_pulse testbench puts its first PHASE fall 0.1 us after READY and compares that pulse with the width that the same run settles to. The first pulse came out 2.3% long at code 0 and 1.8% at code 15 at tt, and 3.4% and 2.7% at fast, against 2% and 1%. READY rose 29.5 us after the supply started at tt, while IX_DAC still carried 41.1 nA against its final 40.3 nA, and the DAC's threshold follows that current.

The start-up is held on until the stack sees both cores near their currents, and the hp core is the later one. By then the xhp injector (0.42/1) had driven the xhp core to 820 nA at tt and 1.07 uA at fast, about 20 times its design current. After release the core's large NMOS gates relax with a time constant near 5 us, and the settling delay of READY ended before that tail did. The ratio window of READY cannot see an error of a few percent.

A 10 x 10 um `Csettle` alone brought the first pulse within 0.19% at every corner, but it moved READY to 71 us at slow, past the first PHASE falls of the dnl (50 us), loop (55 us) and trim (60 us) testbenches. A longer xhp injector lowers the overshoot, but at L = 3 um the core was released 2.5% (tt) and 4% (fast) short of its current, and then charged its own gates slowly.

The xhp injector now has L = 2 um, like the hp one, which halves the overshoot (413 nA at tt) and shortens the 1% settling to 30, 39 and 24 us at tt, slow and fast. The inverter after the settling node is skewed so that the node must fall to near the NMOS threshold, which adds 6 to 7.5 us at each corner. READY now rises at 34.7 us (tt), 50.5 us (slow) and 30.2 us (fast), and the first pulse is within 0.41% at code 0 and 0.27% at code 15. The dnl testbench's first PHASE fall moved from 50 to 65 us and the supply testbench's from 40 to 80 us, to keep a margin for mismatch at slow.
