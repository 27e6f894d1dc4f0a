# Storage timer still following the corner

The storage timer should trip at nearly the same time at every corner, so that the storage set from the slow corner is not longer than it needs to be at tt and fast. On the present cells it trips 9.7 us into PHASE high at tt with TRIM 7, 11.2 us at slow with TRIM 2 and 8.3 us at fast with TRIM 13. These figures come from a testbench of the comparator alone, with ITIMER fed through a PMOS copy of the ramp's XMTM at the current that a trimmed die gives at each corner (10.3, 9.9 and 11.4 nA). That current was taken from the slope of ITIMER in pulse runs of the whole timer and the timer's capacitance at each corner, and the testbench matches those pulse runs within 0.3 us.

The spread does not come from XMTA's gate, as the earlier note on the timer assumed. With XMTA cut to 8/2 um, XMTB made 1/16 um (the same area, so the same mismatch, and twice the built-in offset) and C_T cut to 15 um square, nearly all of the timer's capacitance is the MIM capacitor. It tripped at 10.3, 11.8 and 8.8 us, so the ratio between slow and fast stayed at 1.35. The kit moves the MIM capacitance per area by +11.5% and -11% at its high and low corners. The ramp's trim does not cancel that in the timer current, because XMTM sits on the mirror's gate and follows only the trim units on the input side, so the copy is 4% low at slow and 11% high at fast while C_T is 11.5% high and 11% low there. The built-in offset of the pair rises with U_T (73, 78 and 87 mV at slow, tt and fast, from a DC sweep), which adds to the spread at fast.

Two other attempts did not help. With the bodies of XMTA and XMTB on their common source, the gate no longer loads ITIMER, but at fast and 70 C the source sat at 0.24 V, the pair and its mirror lost their headroom, and the trip rose from 0.087 to 0.14 V in a DC sweep (13.8 us at fast in a pulse run). A pair tail and detector load of 20 nA in place of 5 nA cut the overdrive that the detector needs past the DC trip level from 27 to 31 mV down to 12 to 23 mV, but tripped at 8.9, 10.4 and 7.3 us, no nearer to each other.

A capacitance that shrinks at slow does the opposite of the MIM capacitor's spread. With C_T at 13.6 um square beside a PMOS gate of 5/9 um from ITIMER to VDD, the timer tripped at 9.1, 9.5 and 8.3 us at tt, slow and fast, but the gate follows the supply as well, and the trip moved to 10.3 us at slow and 1.0 V (11.3 us now) and 8.9 us at tt and 0.8 V (9.6 us now). Sized for the storage at slow and 1.0 V, it leaves the trip at tt and 0.8 V, where the supply row sits, where it is now.

A timer that trips at the same time at every corner needs a current that follows the whole trimmed ramp current, output trim units included, or a threshold that follows VTH. Both reach into the ramp's mirror or the reference, so the timer is unchanged and the storage at slow is still 3.6 us.
