# Second pulse after STOP

In early full-timer runs PMOS_ON sometimes rose again right after the comparator ended a pulse, for 13 ns after code 0 in one run and for 369 ns after code 15 in another. STOP timed itself: RUN falling took BURST low, the comparator's o2 was then pulled high at once and OUT fell, so STOP lasted only the few ns of that loop, which is shorter than the time pulse_control's latch needs to settle.

o2 is now held high by AZ (PHASE) rather than by BURST. After a pulse, OUT stays high until the first stage recovers at its idle bias or PHASE rises, so STOP holds pulse_control reset for about 0.28 us at the typical corner, and OUT is still low at every PHASE fall.
