# Supply: the hp core at half its current

The hp core carries 100 nA in each of its two branches, 0.2 uA of the supply that reaches no output. We ran the core at 50 nA with the same area: the NMOS devices at 12.5/20 um, the PMOS mirror at 20/16 um and `R_H` doubled, so that gate_nh and every copy on it keep their current density and their current. iref then drew 151 nA against 231 nA at slow (startup bench).

The same run gave READY 60.3 us after the supply starts at slow, against 50.9 us, and the references settled within 1% only after 73.8 us, against 38.6 us (`signoff sim signoff/delaytrim.toml startup first_pulse --corner slow` on a copy of commit cd521e3). Half the current charges the same gate area, above all the output replicas on gate_nh, at half the rate. The first_pulse testbench then found only five pulses after READY, and the loop testbench's first PHASE fall at 55 us comes before READY. The outputs on gate_nh also moved by 2 to 6% (ih_final 79.7 against 81.6 nA, ib_final 72.2 against 77.0 nA), since the copies at L = 10 um no longer sit at the diode's threshold at L = 20 um. The change was reverted.
