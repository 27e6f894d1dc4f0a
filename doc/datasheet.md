# ZCS timer datasheet

The timer decides how long the boost converter's output PMOS conducts after each NMOS phase. When PHASE falls and READY is high, pulse_control sets RUN after a break-before-make delay of 11 to 46 ns, the ramp mirror starts to charge `C_R` from zero, and PMOS_ON rises. The comparator ends the pulse when the ramp crosses the DAC threshold `V_TH = (N0 + CODE) * I_U * R_L`. About 10 ns after the power PMOS's gate (PGATE) has risen past mid-rail, zcs_latch compares the switch node with VOUT and holds EARLY until the next sample. The search logic moves CODE one step up on EARLY and one step down otherwise at each PHASE rise.

All figures here are from transistor-level schematics with estimated wire loads, in the run recorded in the README's results (CI on commit a8f8216), unless a block testbench is named. No block is drawn or extracted yet.

## Pulse width

| Quantity | Value | Condition |
|---|---|---|
| Width at code 0 | 0.5 us target | after trim |
| Width at code 15 | 2.5 us target | after trim |
| Step | 133.3 ns target | equal steps |
| `N0` | 2.91 units of `I_U` | always on in the DAC |
| `I_U` | 10 nA | DAC unit, mirrored from `I_X` = 40 nA |
| `R_L` | 0.89 MOhm | res_xhigh_po, four segments |
| `C_R` | 2.0 pF MIM, 2.15 pF with the node's load | cap_mim_m3_1 |
| `I_R` | 143 nA at TRIM 7 | from `I_H` = 100 nA |
| `t_d` | 75 to 98 ns at tt | ramp slope 140 to 35 mV/us, after offset storage (comparator bench) |

![Pulse width against code](img/width_vs_code.png)

The width at tt, 0.9 V and 27 C with TRIM 7 runs from 506 ns at code 0 to 2505 ns at code 15, with a mean step of 133.3 ns and a smallest step of 132.4 ns (dnl bench).

## Production trim

TRIM moves unit devices of the ramp mirror from its output side to its input side, 40 + TRIM units in and 60 - TRIM units out, so the delay factor `(40 + TRIM) / (60 - TRIM)` rises from 0.667 to 1.222 in steps of about 4.2%. The tester measures the widths at codes 0 and 15 at 27 C and 0.9 V with TRIM at 7 and calls `delaytrim.trim.pick`. It splits each width into the ramp part `step * (N0 + CODE)`, which scales with the delay factor, and `t_d`, which does not, predicts both widths for every TRIM, and picks the TRIM whose worse error, each counted against its own limit (10% at code 0, 6% at code 15), is smallest when both widths are aimed 0.55% short. The aim splits the drift of res_high_po evenly between 0 C (-1.3%) and 70 C (+2.4%).

For example, the slow die gives 598 ns and 3004 ns at TRIM 7 on the tester, gets TRIM 2, and then gives 520 ns and 2499 ns at 0 C and 0.8 V (trim bench). The loop bench runs the same procedure before its 20 cycles, so every closed-loop figure is that of a trimmed die.

## Closed loop

![Code trajectory](img/code_trajectory.png)

At 60 mV the zero crossing lies between codes 0 and 1, and the search walks down from code 8 and dithers between them from cycle 8. At 150 mV it dithers between 8 and 9 from the first cycle.

## Reference start-up

![Reference start-up](img/reference_start.png)

The start-up circuit injects into both cores during the supply ramp and turns itself off once both cores carry current. READY rises after both cores have settled and a further delay timed by the hp core, 30 to 51 us after the supply starts. By then the xhp core's start-up overshoot has decayed, so the first pulse after READY is within 0.41% of the width that the timer settles to at code 0 and within 0.27% at code 15. Note that READY follows the start-up transient to about 0.26 V while VDD is still near 0.34 V, early in the supply ramp. A PHASE fall in that window starts no pulse at any corner.

## Supply current

| Block | Current at 0.8 V, 27 C |
|---|---|
| iref | 0.29 uA at 0.8 and 0.9 V |
| dac | 0.18 uA at code 15 |
| ramp | 0.14 uA |
| comparator | 0.11 uA idle, 4.5 uA during storage and the ramp |
| zcs_latch, pulse_control | under 0.01 uA |
| zcs_search | 0.05 uA, an estimate, since it runs as RTL |

The iref figure comes from the startup bench and the comparator's from the comparator bench (both at 0.9 V). The dac, ramp, zcs_latch and pulse_control figures come from block runs with bench bias sources that are not kept as testbenches. The total, 1.08 uA for the analog blocks plus the 0.05 uA estimate for the search logic, comes from the supply bench over whole 40 us cycles at code 15. With offset storage the comparator bursts for about 6 us of every PHASE high as well, and the supply bench gives 1.69 uA plus the estimate.
