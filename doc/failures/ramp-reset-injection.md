# Wider ramp reset moved the trim

When the comparator's input pair returns from VTH to RAMP at the PHASE fall, its gate charge lands on the ramp, about 4 mV at code 15. The reset switch (W = 1 um) removes most of it before RUN rises, but 1.5 mV was left at the fast corner, where RUN follows PHASE by only 11 ns. A reset switch of W = 8 um emptied it, but its own channel charge then started every ramp 4 mV below zero as it opened. A half-size dummy on RUN brought that to 2.0 mV at every corner, and a full-size one spread it from -1.6 to +1.3 mV.

The constant 2 mV made code 0 longer against code 15 than the trim procedure assumes. At the slow corner the trim then picked TRIM 1 instead of 3, and code 15 ended up to 4.6% off, against at most 2.4% with the first switch. The reset switch is back at W = 1 um. What it leaves is proportional to VTH, so the trim takes it out at 27 C, and only its change over the corners (0.7 mV at tt, 1.5 mV at fast, at code 15) stays in the width.
