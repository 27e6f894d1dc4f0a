# Loop pulses ended after 105 ns at slow

In the whole CI run on 92a1e28 the loop at slow and 60 mV settled in 13 cycles instead of 9. Two of its pulses, at code 6 in cycle 4 and at code 1 in cycle 11, ended 105 ns after they started, with the inductor still at +4.1 mA, so zcs_latch read EARLY and the search stepped up once each time.

A rerun of that run's deck up to 175.5 us, saving pulse_control's and the comparator's nodes, gave the same short pulse. RUN was high, STOP, CEIL and PHASE low, and reset_b at the rail, when one solver step of 12 ns reset the latch (set_q from 0.80 to 0.05 V, hold_b from 0 to 0.71 V). The only node moving then was the comparator's hold, the RC-stretched end of the offset storage, which falls about 100 ns after PHASE, just after the breakpoint guard's fine window. The loop deck used the trapezoidal rule with reltol 3e-3. The same deck with Gear, or with the guard's fine window after a PHASE fall at 300 ns, kept the pulse.

The loop deck now uses Gear, as the width decks do, whose pulse runs agree with a fixed 0.5 ns step within 1.1 ns (convergence record).
