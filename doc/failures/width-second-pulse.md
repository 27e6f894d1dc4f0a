# Second pulse after STOP falls in the width testbenches

The first guarded dnl runs at the crossings ff, 70 C, 0.8 V and tt, 70 C, passives high gave a second full pulse in the PHASE-low window of code 3, starting about 180 ns after the first had ended. The guard then gave breakpoints only for 30 ns after STOP fell, and the solver had already taken a long step across the fall, which flipped pulse_control's latch back, as it once did in the closed loop.

The guard now keeps breakpoints every 5 ns for as long as STOP is high (its HOLD input), in the width testbenches as in the loop. Both crossings then give one pulse per window and a DNL under 0.02 LSB.
