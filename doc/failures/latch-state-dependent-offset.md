# Latch offset from the held state

The first zcs_latch fed its StrongARM outputs straight into a NAND set-reset latch. With VSW 3 mV above VOUT it read "not early" at tt. The gate load that each output saw depended on the state the latch held, and the difference was enough to decide a 3 mV input the wrong way.

Each StrongARM output now drives one matched inverter, and the two inverters drive a NOR set-reset latch. The latch reads +3 mV and -3 mV correctly at tt, ss (0.8 V, 0 C) and ff (1.0 V, 70 C).
