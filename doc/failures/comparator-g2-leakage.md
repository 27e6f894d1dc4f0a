# Second-stage store charged by its own switch

At the fast corner the comparator tripped 70 ns early at 35 mV/us and normally at 140 mV/us, so the error grew with the time since storage. The switch that stores the second stage's trip point joins g2 to o2, and o2 sits at VDD before the crossing. Its PMOS (L = 0.5 um) leaked from there at zero gate drive and charged the 200 fF store by about 2.5 mV/us.

An NMOS switch alone did not leak, but at the fast corner g2 sits near 0.7 V, too high for the NMOS to settle it during storage, and a 4 mV offset remained. The PMOS is now 4 um long. At the fast corner the delay is 114, 98 and 84 ns at 35, 70 and 140 mV/us.
