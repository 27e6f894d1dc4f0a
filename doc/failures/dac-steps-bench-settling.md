# Static-code testbench read the DAC before its bias settled

With 3/20 um units, 54 of them on IBIAS, the static-code testbench gave vth_dnl of 1.06 LSB at slow, and VTH rose with time rather than with CODE (0.023 mV at code 0). The bench source of 40 nA slewed the units' gates down from VDD at about 10 mV/us, far past the 60 us at which CODE started counting (`signoff sim signoff/dac.toml dac_steps --corner slow --samples 30 --schematic` on the working state before commit ed9e794).

## Fix

The bench source starts at 1 uA for 18 us, as the reference's start-up injector does, and CODE starts counting at 160 us. vth_dnl is then 0.0011, 0.0008 and 0.0032 LSB at tt, slow and fast on the schematic with 3/20 um units (same command at each corner, working state before ed9e794). yield_dac's bias sources start at 1 uA in the same way.

The block scale bench (`benches/scale_blocks.sp`), which `make mismatch` runs, had the same fault. It read VTH at code 0 between 55 and 59 us from a constant 40 nA, and gave an N0 of 2.00 units at slow where the DAC has 3 (`make mismatch` on commit f56ce0c). Its DAC source now starts at 1 uA for 20 us as well, and CODE steps at 150 us, and the same record gives 3.00 units at slow and fast (commit 6b34cf9).
