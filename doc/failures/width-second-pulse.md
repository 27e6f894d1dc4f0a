# Second pulse after STOP falls in the width testbenches

The first guarded dnl runs at the crossings ff, 70 C, 0.8 V and tt, 70 C, passives high gave a second full pulse in the PHASE-low window of code 3, starting about 180 ns after the first had ended. The guard then gave breakpoints only for 30 ns after STOP fell, and the solver had already taken a long step across the fall, which flipped pulse_control's latch back, as it once did in the closed loop.

The guard now keeps breakpoints every 5 ns for as long as STOP is high (its HOLD input), in the width testbenches as in the loop. Both crossings then give one pulse per window and a DNL under 0.02 LSB.

The pulse runs behind the trim and dnl testbenches kept a 20 ns hold tick. After the width decks left KLU, sample 22 of the 30-sample dnl run at slow gave a second pulse of 998 ns starting 1.19 us after its code-14 pulse had ended, where STOP falls. The same deck with the loop's 5 ns hold tick gave one pulse per window and the same widths, at 208 against 185 s of CPU, so the pulse runs now hold breakpoints every 5 ns while STOP is high.

With the 5 ns tick, sample 15 of the same run at slow still gave a second pulse of 1.2 us, 0.84 us after its code-15 pulse had ended. A rerun of its corner deck that saved pulse_control's nodes showed the latch fully reset (set_b and reset_b at the rail, set_q at 0) for 0.48 us after STOP fell, and then set within one step of 14 ns that followed a step of 100 ns, with no input moving. The only slow node at that moment was the storage timer's detector in the comparator: after AZ falls, its pair's output rose on the 5 nA tail, and tdet came down over microseconds, 3.3 us into PHASE low. The same deck with a 20 ns largest step gave one pulse per window and the same widths within 0.2 ns, at 15% more CPU, so the flip was the solver's.

AZ low now pulls tdet down through a small NMOS, so the detector is cleared 14 ns after PHASE falls, inside the guard's fine window. Sample 15's deck with that device gave one pulse per window, at 170 s of CPU against 205 s (the added device moves the mismatch draws of the devices after it, so the die is not quite the same), and the nominal tt deck gave the same 16 widths within 0.6 ns.

The whole 30-sample dnl run at slow on commit f3b02e0 (`signoff sim signoff/delaytrim.toml dnl --corner slow --samples 30`) then gave one pulse per window in every sample, with the least step 67.9 ns (sample 26) and DNL 0.0068 LSB on the nominal die.
