# False pulse end in the ceiling testbench

The first ceiling run reported a 27 ns pulse at tt. With trapezoidal integration PMOS_ON alternated by about 0.1 V from step to step after it rose, and at a 10 ns step one of those swings crossed mid-rail, which the measurement took as the end of the pulse. The ramp and CEIL showed no fault. The testbench now uses gear integration, and CEIL ends the pulse after 5.9 us at tt.
