# Comparator tripping at burst turn-on

A 30-sample mismatch run of the comparator at ss, 0 C and 0.8 V (threshold 0.1 V, 70 mV/us) gave two samples whose OUT rose about 100 ns after BURST, long before the ramp reached the threshold. Idle, the first stage's output x2 settled near 0.25 V at that corner instead of collapsing to VSS. When the burst raised the second stage's load current, the second stage's PMOS could not carry it at that gate voltage, and o2 fell before x2 had collapsed.

x2 is now held at VSS by a small NMOS while AZ (PHASE) is high, so the burst starts from a collapsed first stage. The same 30 samples then give no early trip, and the nominal delay is unchanged. Sizing the second stage to trip at the first stage's balance also cured it, but doubled the delay at the fast corner (298 ns), because x2 then has to swing up to about 0.8 V there.
