# DAC bias too slow for READY with larger units

The DAC's units went from 1/10 um to 3/20 um and then 3.5/20 um for the mismatch of its steps. The gate node IX_DAC then holds every unit, the bias diode, N0 and the dummies, about 13 pF. The supply ramp lifts it to VDD, and the 40 nA sink alone slewed it down at about 10 mV/us at slow, so the DAC's current came up only after about 80 us. With 3/20 um units and no other change, the first pulse after READY at code 15 was 114.7 ns against a settled 2944 ns at slow (`signoff sim signoff/delaytrim.toml first_pulse --corner slow --at code=15 --schematic`, working state before commit ed9e794).

## Fix

XMinjd in iref, an NMOS on the start node like XMinjr on IH_RAMP, pulls IX_DAC down during the supply ramp. Once start falls, the diode brings the gate back, but its tail is slow, about 8 us at slow (C over the diode's gm at 40 nA), so how far below its level the injector leaves the gate decides the first pulse. We set its length from the first_pulse testbench at all three corners. We also took capacitance off the node: the bias diode is four single units instead of eight strings of two, N0 three units instead of three composites of four devices, and the dummies are 1 um wide.

| Injector, units | first pulse error, code 0 (tt, slow, fast) | code 15 (tt, slow, fast) | commit |
|---|---|---|---|
| 0.42/1 um, 3/20 um | not run, 1.35%, not run | not run, 1.07%, not run | ed9e794 |
| 0.42/5 um, 3/20 um | 0.34, 0.29, 0.49% | 0.27, 0.10, 0.42% | 9522eb7 |
| 0.42/5 um, 3.5/20 um | not run | not run, 1.01% short, 0.36% short | working state before 1a5a4a7 |
| 0.42/4.5 um, 3.5/20 um | 1.68% short, 0.14%, 0.16% | 1.47% short, 0.27% short, 0.15% | working state before 1a5a4a7 |
| 0.42/4 um, 3.5/20 um | 0.17% short, 0.37%, 0.67% | 0.15% short, 0.18%, 0.62% | 1a5a4a7 |

Each figure comes from `signoff sim signoff/delaytrim.toml first_pulse --corner C --at code=0,15` on the extracted DAC, some through a copy of the configuration with only the injector changed. A figure is a first pulse too long unless marked short. READY rises 36.3, 53.4 and 31.7 us after the supply starts, against 36.1, 52.0 and 31.8 us before.

## What is left

The injector is a switch on start, so where it leaves the gate depends on the NMOS and on how long start stays high. The first pulse at tt goes from 0.15% to 1.47% short between 4 and 4.5 um, so the setting has little margin against the injector's own spread, and no mismatch run of first_pulse has been made. An injector whose pull-down ends at a level copied from the diode would not depend on that timing.
