# pulse_control leaking through short PMOS

The first pulse_control used pfet_01v8_lvt at L = 0.35 um in every gate. Idle, with PHASE high or low, it drew 17 nA at tt, 0.9 V and 27 C, close to its 20 nA share, and 1.4 uA at ff, 1.0 V and 70 C. At that length a PMOS with zero gate drive leaks about 1.9 nA per um of width at tt.

Every PMOS now has L = 0.5 um or more, and the slow parts of the cell use 1 to 20 um. The idle current is 1.5 nA at tt (0.8 and 0.9 V) and 0.2 uA at ff, 1.0 V and 70 C.
