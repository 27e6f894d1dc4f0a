# READY rising during the start-up overshoot

In the full timer at tt, READY rose 13 us after the supply started, while the IX_DAC current was still 1.9 times its final value. Two things let it through. The ratio checks copied each core from its PMOS side, which follows the injector at once while the large NMOS gates, and with them the output sinks, lag behind. The settling delay was charged by a copy of I_X, so the overshoot shortened it from 16 us to a few microseconds.

The window now copies I_X from the NMOS side and compares it with a copy of I_H, and READY needs I_X/I_H between 0.25 and 0.58 (0.40 nominal). The delay discharges a 100 fF node with a copy of I_H, which does not overshoot. READY now rises 23 to 44 us after the supply starts, with both currents within 3% of their final values.
