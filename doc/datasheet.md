# ZCS timer datasheet

The timer decides how long the boost converter's output PMOS conducts after each NMOS phase. When PHASE falls and READY is high, pulse_control sets RUN after a break-before-make delay, the ramp mirror starts to charge `C_R` from zero, and PMOS_ON rises. The delay is 11 to 47 ns over the corners with a PHASE fall of a few ns. A slower PHASE fall lengthens it. The comparator ends the pulse when the ramp crosses the DAC threshold `V_TH = (N0 + CODE) * I_U * R_L`. About 10 ns after the power PMOS's gate (PGATE) has risen past mid-rail, zcs_latch compares the switch node with VOUT and holds EARLY until the next sample. At the next PHASE rise the search logic moves CODE one step up on EARLY and one step down otherwise. A PHASE fall that finds READY low starts no pulse, so the rise after it leaves CODE where it is.

Each figure names its view and its run. "Extracted" means the drawn DAC's capacitance-only extraction with every other block on its schematic, and "schematic" means every block on its schematic with estimated wire loads. Unless a bench is named, figures come from the whole run that the README's results cite.

## Pulse width

| Quantity | Value | Condition |
|---|---|---|
| Width at code 0 | 0.5 us target | after trim |
| Width at code 15 | 2.5 us target | after trim |
| Step | 133.3 ns target | equal steps |
| `N0` | 3 units of `I_U` | always on in the DAC |
| `I_U` | 10 nA | DAC unit of 3.5/20 um under a 3.5/1 um cascode, mirrored from `I_X` = 40 nA |
| `R_L` | 0.89 MOhm | res_xhigh_po, four segments between dummies |
| `C_R` | 1.93 pF MIM, about 2.2 pF with the ceiling tap and the node's load | cap_mim_m3_1 |
| `I_R` | about 140 nA at TRIM 7 | from `I_H` = 100 nA |
| `t_d` | 87, 77 and 98 ns at 70 mV/us | tt, slow, fast, after offset storage (comparator bench, schematic) |

![Pulse width against code](img/width_vs_code.png)

## Production trim

TRIM moves unit devices of the ramp mirror from its output side to its input side, 40 + TRIM units in and 60 - TRIM units out, so the delay factor `(40 + TRIM) / (60 - TRIM)` rises from 0.667 to 1.222 in steps of about 4.2%. The tester measures the widths at codes 0 and 15 at 27 C and 0.9 V with TRIM at 3 and calls `delaytrim.trim.pick`. TRIM 3 lies near the slow end, where the comparator's storage timer, which runs on the ramp current, trips in time even on a slow die. It splits each width into the ramp part `step * (N0 + CODE)`, which scales with the delay factor, and `t_d`, which does not, predicts both widths for every TRIM, and picks the TRIM whose worse error, each counted against its own limit (10% at code 0, 6% at code 15), is smallest when both widths are aimed 0.08% short. A die that no TRIM brings within both limits is rejected (`delaytrim.trim.Rejected`), for example one whose widths are 0.6 of nominal, for which TRIM 15 still leaves code 15 about 16% short.

For example, the slow die gives 519 ns and 2555 ns at TRIM 3 on the tester, gets TRIM 2, and then gives 500 ns and 2414 ns at 0 C and 0.8 V (trim bench, extracted). The trim bench picks TRIM 7 at tt and 13 at fast, so two codes of range are left at the slow end and two at the fast end. The loop bench runs the same procedure before its 20 cycles, so every closed-loop figure is that of a trimmed die.

## Error budget after trim

The deterministic terms are measured: the trim bench gives the worst error over the three corners at 0.8 and 1.0 V. The random terms are offsets common to every code, which the trim cannot remove, and they must fit at 3.29 sigma (99.9%). The scale mismatch of the references and the mirrors is taken up by the trim as long as it stays inside the trim's range.

| Term | Code 0 | Code 15 | Source |
|---|---|---|---|
| deterministic, worst corner and supply | 3.2% (16 ns) | 0.6% | trim bench at tt, slow, fast |
| `N0` cell, sigma | 5.3 ns | 5.3 ns | `benches/scale_blocks.sp`, 30 samples at slow (`make mismatch`) |
| comparator residual offset, sigma | 4.3 ns (0.27 mV at 16 ns/mV) | 4.3 ns | comparator_offset row, 30 samples at slow |
| jitter, sigma | 5.2 ns | 7.2 ns | noise bench at slow with TRIM 3, an estimate (`doc/noise.md`) |
| random at 3.29 sigma | 28 ns | 33 ns (1.3%) | |
| total | 44 ns against 50 ns | 1.9% against 6% | |

The mismatch record measures the same thing directly on 30 trimmed dies at slow and at fast (`make mismatch`, extracted, runs on commit 6b34cf9). At slow code 0 comes out at 505 ns mean with 7.2 ns sigma and code 15 at 2476 ns with 32 ns sigma, and the worst dies are 3.5% off at code 0 and 4.2% at code 15. At fast the worst are 4.3% and 2.1%. Every die is inside the aim of 7% and 4.2%, which leaves 30% of each limit.

The scale mismatch must fit the trim range that the corners leave, two steps of about 4.2% at each end. In the same record the scale has 3.14% sigma at slow (I_X/I_H 2.80%, the DAC's gain 0.96%, the ramp mirror 1.06%) and 2.54% at fast, and one die at slow ends at TRIM 0 and two at fast at TRIM 15 (pending, trim_range).

## Temperature and supply

The width is `C_R * R_H` times a ratio of matched devices, so its drift is that of `R_H` and of whatever the matching leaves. res_high_po rises 2.4% from 27 to 70 C, and every kit resistor whose coefficient ngspice keeps has a positive one. `R_H` and its replica in the IH_RAMP sink therefore carry an 18% share of res_xhigh_po, whose model card gives -1.47e-3/K. The share is sized from the whole timer's drift, since the DAC and the comparator drift too. ngspice drops res_xhigh_po's coefficient, so the drift bench trims the nominal die at 27 C and 0.9 V and then runs it at 0 and 70 C twice, once as every other bench does and once with the share's length scaled by the card's factor (`delaytrim/resistors.py`).

Both mirrors that set the width sit under cascodes, so their units' drains no longer see the supply. The ramp mirror's cascode gate is taken from the units' gate through `R_C`, and each DAC unit and the DAC's bias diode have a cascode of 20 times their W/L, gate on IBIAS, which holds every one of them about 0.1 V below VDD.

| Change of the trimmed code-15 width against 27 C, 0.9 V | Value | Run |
|---|---|---|
| 0 C, share at the card's factor | -0.36% | width_drift row, tt (CI run on commit db4aeb7) |
| 70 C, share at the card's factor | +0.95% | width_drift row, tt (CI run on commit db4aeb7) |
| 0 C and 70 C, as ngspice runs it | -1.15% and +2.03% | drift bench, tt |
| 0.8 V against 1.0 V | 0.063% | supply_term row, tt |

The width_drift row gives 0.95%, which misses the project's own aim of 0.5% (pending, width_drift). Every other row sees the plain run at 0 and 70 C (pending, drift_plain).

## Offset storage

The comparator's first stage is a PMOS pair folded into NMOS sinks, with a PMOS mirror load, and a second stage that is a PMOS common-source device. Its own offset (6.9 mV sigma at slow in the first circuit, 9.4 mV in the present one without storage) is stored in every NMOS phase.

A timer inside the comparator raises the burst bias once a 19.3 um square MIM capacitor, charged from each PHASE rise by a copy of four of the ramp mirror's output units (about 10 nA), passes the built-in offset of an unbalanced PMOS pair, about 0.1 V. The trim holds the ramp current in proportion to `C_R`, so the timer follows the trimmed die rather than C times R. It trips 9.7 us after PHASE rises at tt with TRIM 7, 11.2 us at slow with TRIM 2 and 8.3 us at fast with TRIM 13 (a testbench of the comparator alone fed at each trimmed die's timer current, which matches pulse runs of the whole timer within 0.3 us, failure note on the storage timer following the corner). The timer still follows the corner, so the storage that the slow corner needs is longer than needed at tt and fast (pending, storage_timer). The first two timers, on a copy of the comparator's own bias, tripped 13.5 us or more into PHASE high at slow and left some dies too little storage (see the failure notes). From then until PHASE falls the pair's INP gate sits on VTH, the mirror's output device is a diode onto a 1 pF store that couples its gate to the mirror's diode, and the second stage stores its trip point on a 200 fF coupling capacitor. Storage ends at the PHASE fall, and a hold, timed by the same RC as the break-before-make delay with twice its capacitor, keeps the burst on until RUN takes over. The offset is therefore stored at the bias and the common mode of the decision.

| Figure | Value | Run |
|---|---|---|
| trip error sigma after storage | 0.268 mV at slow | comparator_offset, 30 samples, schematic |
| trip error sigma without storage | 9.38 mV at slow | comparator_offset_unstored, 30 samples, schematic |
| phase margin of the storage loops | 99.8, 99.0, 106.0 deg | storage_loop, tt, slow, fast, schematic |
| `t_d` at 70 mV/us, VTH = 0.1 V | 87.1, 77.1, 97.7 ns | comparator bench, tt, slow, fast, schematic |

VTH carries 1 pF of MIM to VSS beside R_L. Without it, moving the pair's INP gate onto VTH at the start of storage and the burst's tail step 90 ns later kicked VTH by several mV within a few ns, which once sent the solver to a false solution at 1.8 V in a closed-loop run. The capacitor cuts the kick tenfold and settles VTH within about 1 us, and it also takes the kickback of the crossing, which lowered the residual. The offset testbenches feed the timer through a copy of the ramp's timer device and start PHASE high after the supply ramp, so that storage starts when it would in the whole timer. A sigma from 30 samples is known to about 13%.

## Ramp ceiling

A ceiling detector ends any pulse that the comparator misses. A capacitive tap takes about 0.58 of the ramp, and a small two-stage comparator compares it with a level of a quarter copy of I_H (from iref's IB_CEIL output) times 3.5 MOhm of res_xhigh_po, about 0.13 V at tt. The level is I_H times R and the ramp's current is I_H times the trim's ratio, so the ceiling follows the ramp's scale through the corners and the trim. The detector has its own bias diode and stays biased between pulses (about 0.12 uA), since switching its branches kicked the ramp mirror's gate. With STOP held low at CODE 15 and TRIM 7, the ceiling ends the pulse after 4.34 us at tt, 5.35 us at slow and 3.45 us at fast (ceiling_end, schematic), and after 3.43 to 5.25 us over the seven crossings (`make crossings`). Up to the ceiling's trip at slow and 0.8 V the ramp's slope over its last 0.5 us is 0.96 of its slope over a microsecond early in the ramp (the ceiling bench's ramp_slope_ratio), so the ramp mirror's cascode keeps its headroom until the pulse has ended.

## Closed loop

![Code trajectory](img/code_trajectory.png)

At 60 mV the zero crossing lies between codes 0 and 1 at every corner, and the search walks down from code 8 and dithers between them from cycle 9 or 10. At 150 mV it dithers between 8 and 9 from the first cycle (7 and 8 at slow). The largest turn-off current once settled is 1.03 mA at tt, 1.08 mA at slow and 1.07 mA at fast, against 2.0 mA. A run ends once the code has held two adjacent codes for eight cycles.

On mismatched dies and real inductors the loop is recorded by `make loop_mismatch` (doc/loop_mismatch.md, runs on commit f56ce0c). Five fixed-seed dies at slow and 60 mV, trimmed by the tester to TRIM 0 to 3, each settle in 8 cycles, at 0.71 to 1.14 mA. The nominal die at tt settles in 8 cycles at 1.19 mA with an 80 uH inductor and at 1.05 mA with 120 uH. VTH stays within the rails through every storage start, since the 1 pF on VTH took away the kick that had sent the solver to a false solution (see Offset storage).

## Reference start-up

![Reference start-up](img/reference_start.png)

The start-up circuit injects into both cores during the supply ramp and turns itself off once both cores carry current. It also pulls the ramp mirror's gate and the DAC's gate (IX_DAC) below their levels, since the cores' currents alone took tens of microseconds to slew those gates, about 5 pF and 13 pF, down from VDD. READY rises after both cores have settled, after the DAC's gate is inside a window set by copies of the DAC's own bias diode, and after a further delay timed by the hp core, 33.5, 51.9 and 29.7 us after the supply starts at tt, slow and fast (ref_startup). By then the xhp core's start-up overshoot has mostly decayed. The DAC's gate settles from the injector with a tail of 7 to 10 us, so the first pulse after READY depends on where the injector leaves it. It is within 1.2% of the width that the timer settles to at code 0 and within 0.89% at code 15 (first_pulse rows at tt, slow and fast, extracted DAC), with little margin at code 15 (pending, first_pulse_margin). READY follows the start-up transient to about 0.26 V while VDD is still near 0.34 V, early in the supply ramp, and a PHASE fall in that window starts no pulse at any corner (powerup bench). The loops of both beta-multiplier cores keep at least 8.9 dB of margin below unity gain (stability bench, slow).

## Supply current

| Block | Current at 0.8 V, 27 C |
|---|---|
| iref | 0.279 uA |
| dac | 0.213 uA |
| ramp, with the ceiling detector | 0.325 uA |
| comparator | 1.114 uA |
| pulse_control | 0.007 uA |
| zcs_latch | 0.004 uA |
| analog blocks | 1.942 uA |
| zcs_search | 4.6 nA at tt, 4.4 nA at slow, routed cells from the kit's SPICE (`make search_cells`) |

Every block figure comes from `benches/supply_blocks.sp`, which runs the whole timer at code 15 and TRIM 7 for three 40 us cycles and puts each block on its own ammeter (`signoff sim signoff/delaytrim.toml supply_blocks --corner tt --at vdd=0.8` on commit f56ce0c's cells, extracted DAC). The comparator bursts during storage, about 5.5 us of every PHASE high at tt, as well as during the ramp, so it takes more than half of the total. The ceiling detector draws about 0.12 uA of the ramp's figure between pulses (failure note on the ceiling detector at half its bias). The supply_current row adds the search logic's cells to the analog total from the supply bench (1.942 uA at tt and 0.8 V in the whole run, 1.946 uA with the cells). The aim of 1.7 uA, which would leave room under the 2.0 uA limit, is not met after three attempts (pending, supply_margin).

## Model and yield

The real-number model computes each width from the delay equation, with one value for every DAC unit, trim unit, `N0`, `I_H` and the comparator's residual offset. Fitted from block runs at tt, it comes within 8.7 ns of the whole timer's widths at every code (model_agreement, extracted DAC).

The yield bench takes each block's mismatch from copies of it in one mismatch run, fits the nominal model at the corner and at the tester's 27 C and 0.9 V, and trims 10,000 model dies by the production procedure. A die is good when codes 0 and 15 are within the trim rows' limits at the corner and every step is positive. The figures below are the two samples of the yield row at tt and 0.8 V in the whole run that the README cites.

| Figure | Sample 1 | Sample 2 |
|---|---|---|
| DAC unit sigma | 2.0% | 2.2% |
| `N0` sigma | 1.2% | 0.6% |
| trim input and output unit sigma | 4.5%, 3.7% | 4.4%, 3.9% |
| comparator residual offset sigma | 0.23 mV | 0.18 mV |
| scale sigma | 2.5% | 2.4% |
| rejected dies, range misses, step misses | 0, 0, 0 | 0, 0, 0 |
| worst code 0 and code 15 error | 7.7%, 3.1% | 7.2%, 2.9% |
| least step | 88.7 ns | 86.3 ns |
| yield | 100% | 100% |

Each sigma comes from 8 or 12 copies, so it is known to about 20 to 27%. At slow and fast (two samples each, `signoff sim ... yield` on commit bc75244, not in CI) the yield was 99.99 and 99.97% at slow, with up to 226 dies at TRIM 0 or 15, and 100% at fast. Those runs had the first 1/10 um DAC units, with which the least step of one model sample at tt fell to 0.08 ns (whole run on commit d16a804). With the 3.5/20 um units it is 86 ns, and the worst code-0 error and the trim range at slow are where the margin is thin.

## Layout

The DAC is drawn common-centroid by `layout/dac.py`, a block of 79.4 by 69.3 um (5502 um2). Its 3.5/20 um units, the three units of `N0` and the four of the bias diode lie symmetrically about the array's centre, each with its 3.5/1 um cascode at the end of its column, with dummy columns at both ends, and R_L's four segments lie between five dummy segments. The other blocks are not drawn yet.

![DAC layout](img/dac_layout.png)
