# Second pulse after STOP falls in the width testbenches

The first guarded dnl runs at the crossings ff, 70 C, 0.8 V and tt, 70 C, passives high gave a second full pulse in the PHASE-low window of code 3, starting about 180 ns after the first had ended. The guard then gave breakpoints only for 30 ns after STOP fell, and the solver had already taken a long step across the fall, which flipped pulse_control's latch back, as it once did in the closed loop.

The guard now keeps breakpoints every 5 ns for as long as STOP is high (its HOLD input), in the width testbenches as in the loop. Both crossings then give one pulse per window and a DNL under 0.02 LSB.

The pulse runs behind the trim and dnl testbenches kept a 20 ns hold tick. After the width decks left KLU, sample 22 of the 30-sample dnl run at slow gave a second pulse of 998 ns starting 1.19 us after its code-14 pulse had ended, where STOP falls. The same deck with the loop's 5 ns hold tick gave one pulse per window and the same widths, at 208 against 185 s of CPU, so the pulse runs now hold breakpoints every 5 ns while STOP is high.
