# Comparator idle current at the fast corner

At ff, 70 C and 1.0 V the comparator drew 0.8 uA between pulses, besides its 100 nA bias diode. The second stage left its output node o2 near 0.9 V, and the output inverter's PMOS (L = 0.35 um) conducted 0.57 uA at a source-gate voltage of 0.1 V. A pfet_01v8_lvt at zero gate drive leaks 156 nA per um of width at L = 0.35 um in that corner, 25 nA at 0.5 um and 2.4 nA at 1 um.

o2 is now pulled to VDD by a small PMOS while BURST is low, and every inverter in the delay path uses PMOS with L = 1 um. The idle current at fast is now 0.23 uA besides the 100 nA of the bias diode, and 0.12 uA at typical.
