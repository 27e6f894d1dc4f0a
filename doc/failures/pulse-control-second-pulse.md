# Second pulse in one PHASE-low interval

In the first closed-loop run at 60 mV, tt, two cycles carried a second PMOS pulse right after the first one ended. STOP reset the RUN latch in pulse_control, RUN fell and emptied the ramp, and the comparator dropped STOP again within a few ns. The latch was left half flipped (hold_b at 0.58 V, set_q at 0.41 V) when reset_b came back, and it fell back into the set state. The second pulse ended with up to -6.7 mA in the inductor.

A first fix slowed the release of the whole reset NOR. At the fast corner (res and cap low) that held reset_b low for 23 ns after a PHASE fall, past the end of the set pulse, and the ceiling testbench saw a 15 ns pulse. The stretch now acts on STOP and CEIL alone: they pull end_b down at once, and two 0.42/4 PMOS let it back up 13 ns (fast), 24 ns (tt) or 98 ns (ss, 0.8 V) after they fall, while PHASE still releases reset_b within 2.5 ns. With a 1 ns STOP pulse RUN stays low at all these corners.

The comparator was changed at the same time to hold OUT high for hundreds of ns after a pulse, which lengthens STOP as well.
