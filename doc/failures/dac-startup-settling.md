# Long pulses after power-up

In the first full-timer run, with the first PHASE fall 10 us after the supply ramp, code 0 gave 578 ns and code 1 gave 662 ns, and the steps only reached 133 ns by code 3. VTH was 0.37 V at the end of the supply ramp and 19% above its final value 10 us later. The reference's start-up drives the DAC's bias diode far beyond 40 nA, and its gate node (25 units of 10 um2) then recovers at 40 nA with a time constant of about 4 us.

The dnl testbench now waits 50 us before the first pulse, after READY. The DAC itself is unchanged, so the pulses just after READY are still long, by an amount that depends on how far the reference overshoots.

Most of that overshoot came from the xhp core itself, which the start-up drove far above its current. The note "First pulses after READY too long" describes the mend, after which the first pulse after READY is within 0.41% of the settled width at every corner.
