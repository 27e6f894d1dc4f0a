# Convergence reference read before the DAC settled

The first convergence run on the cascoded DAC gave a largest difference of 3.60 ns at slow against the 2 ns bound (`make convergence` on commit f56ce0c). Every large difference sat at codes 4, 8 and 12 (1.9, 2.8 and 3.6 ns) and a smaller one at the code after each (0.9, 1.2 and 1.4 ns), while the other codes agreed within 0.3 ns. In each case the fine fixed-step reference was the longer one. Codes 4, 8 and 12 are the first pulses of the reference's runs of four codes, which start from the supply ramp like the CI run. The CI run reaches those codes only after four, eight or twelve earlier pulses.

The DAC's larger units settle from the start-up injector with a tail of about 10 us at slow, and the first pulses after READY come out up to 0.2% long there (first_pulse rows). So the reference's first pulses measured that tail and not the solver.

## Fix

A reference run past code 0 now runs the two codes before it first and drops their pulses, so every compared pulse has at least two pulses of settling before it, as in the CI run. Code 0 is the first pulse in both runs, so it is compared as it is.
