# Reference current alternating in the start-up record

At the slow corner the recorded IX_DAC current alternated between 28.3 and 30.5 nA from one time step to the next, for the whole 300 us, and the settling time could not be taken. The circuit does not oscillate at half the 50 ns step. The alternation is trapezoidal ringing on the metered bias nodes, which have almost no capacitance of their own. The startup deck now uses Gear integration (`.option method=gear`), which gives a steady 29.4 nA, the mean of the two values.
