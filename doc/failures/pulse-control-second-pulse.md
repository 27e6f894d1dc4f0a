# Second pulse in one PHASE-low interval

In the first closed-loop run at 60 mV, tt, two cycles carried a second PMOS pulse right after the first one ended. STOP reset the RUN latch in pulse_control, RUN fell and emptied the ramp, and the comparator dropped STOP again within a few ns. The latch was left half flipped (hold_b at 0.58 V, set_q at 0.41 V) when reset_b came back, and it fell back into the set state. The second pulse ended with up to -6.7 mA in the inductor.

Two slower releases were tried first. Long PMOS in the reset NOR held reset_b low for 23 ns after a PHASE fall at the fast corner (res and cap low), past the end of the set pulse, and the ceiling testbench saw a 15 ns pulse. A long-PMOS stretch on STOP and CEIL alone left a slow edge on a node that feeds the latch, and at the loop's large steps the solver flipped the latch on that edge into a full second pulse.

reset_b now follows both the end signal and a copy of it delayed by four inverters of 0.42/1 devices, so the reset lasts 4 to 7 ns longer than STOP and every edge stays sharp. With a 4 ns STOP pulse RUN stays low at tt, ss (0.8 V, 0 C) and the fast corner, and PHASE still releases reset_b within 4 ns. The comparator was changed at the same time to hold OUT high for hundreds of ns after a pulse, which lengthens STOP as well. In the loop testbench STOP then fell during the switch node's ringing, and a 6 ns step across that edge still flipped the latch into a second pulse, although no node moved slowly. The latch itself is sound there (set_b high, set_q low), so the testbench now limits the step around that edge, as described in the note on the latch's regeneration.
