# ZCS timer datasheet

The timer decides how long the boost converter's output PMOS conducts after each NMOS phase. When PHASE falls and READY is high, pulse_control sets RUN after a break-before-make delay of 11 to 46 ns, the ramp mirror starts to charge `C_R` from zero, and PMOS_ON rises. The comparator ends the pulse when the ramp crosses the DAC threshold `V_TH = (N0 + CODE) * I_U * R_L`. About 10 ns after the power PMOS's gate (PGATE) has risen past mid-rail, zcs_latch compares the switch node with VOUT and holds EARLY until the next sample. At the next PHASE rise the search logic moves CODE one step up on EARLY and one step down otherwise. A PHASE fall that finds READY low starts no pulse, so the rise after it leaves CODE where it is.

Each figure names its view and its run. "Extracted" means the drawn DAC's capacitance-only extraction with every other block on its schematic, and "schematic" means every block on its schematic with estimated wire loads. Unless a bench is named, figures come from the whole run that the README's results cite.

## Pulse width

| Quantity | Value | Condition |
|---|---|---|
| Width at code 0 | 0.5 us target | after trim |
| Width at code 15 | 2.5 us target | after trim |
| Step | 133.3 ns target | equal steps |
| `N0` | 2.99 units of `I_U` | always on in the DAC, three composites |
| `I_U` | 10 nA | DAC unit, mirrored from `I_X` = 40 nA |
| `R_L` | 0.89 MOhm | res_xhigh_po, four segments between dummies |
| `C_R` | 1.93 pF MIM, about 2.2 pF with the ceiling tap and the node's load | cap_mim_m3_1 |
| `I_R` | about 140 nA at TRIM 7 | from `I_H` = 100 nA |
| `t_d` | 77 to 98 ns at 70 mV/us | tt, slow, fast, after offset storage (comparator bench, schematic) |

![Pulse width against code](img/width_vs_code.png)

## Production trim

TRIM moves unit devices of the ramp mirror from its output side to its input side, 40 + TRIM units in and 60 - TRIM units out, so the delay factor `(40 + TRIM) / (60 - TRIM)` rises from 0.667 to 1.222 in steps of about 4.2%. The tester measures the widths at codes 0 and 15 at 27 C and 0.9 V with TRIM at 3 and calls `delaytrim.trim.pick`. TRIM 3 lies near the slow end, where the comparator's storage timer, which runs on the ramp current, trips in time even on a slow die. It splits each width into the ramp part `step * (N0 + CODE)`, which scales with the delay factor, and `t_d`, which does not, predicts both widths for every TRIM, and picks the TRIM whose worse error, each counted against its own limit (10% at code 0, 6% at code 15), is smallest when both widths are aimed 0.55% short. The aim splits the drift of res_high_po evenly between 0 C (-1.3%) and 70 C (+2.4%). A die that no TRIM brings within both limits is rejected (`delaytrim.trim.Rejected`), for example one whose widths are 0.6 of nominal, for which TRIM 15 still leaves code 15 about 16% short.

For example, the slow die gives 519 ns and 2555 ns at TRIM 3 on the tester, gets TRIM 2, and then gives 500 ns and 2414 ns at 0 C and 0.8 V (trim bench, extracted). The trim bench picks TRIM 7 at tt and 13 at fast, so two codes of range are left at the slow end and two at the fast end. The loop bench runs the same procedure before its 20 cycles, so every closed-loop figure is that of a trimmed die.

## Error budget after trim

The deterministic terms are measured: the trim bench gives the worst error over the three corners at 0.8 and 1.0 V. The random terms are offsets common to every code, which the trim cannot remove, and they must fit at 3.29 sigma (99.9%). The scale mismatch of the references and the mirrors is taken up by the trim as long as it stays inside the trim's range.

| Term | Code 0 | Code 15 | Source |
|---|---|---|---|
| deterministic, worst corner and supply | 1.0% (5 ns) | 4.1% | trim bench at tt, slow, fast |
| `N0` cell, sigma | 8.0 ns | 8.0 ns | `benches/scale_blocks.sp`, 30 samples at slow |
| comparator residual offset, sigma | 5.8 ns (0.36 mV at 16 ns/mV) | 5.8 ns | comparator_offset row, 30 samples at slow |
| jitter, sigma | 5.2 ns | 7.2 ns | noise bench at slow with TRIM 3, an estimate (`doc/noise.md`) |
| random at 3.29 sigma | 37 ns | 40 ns (1.6%) | |
| total | 42 ns against 50 ns | 5.7% against 6% | |

The mismatch record measures the same thing directly on 30 trimmed dies at slow (`make mismatch`, extracted): code 0 comes out at 509 ns mean with 11.5 ns sigma, since the units' mismatch at code 15 also moves the trim, and its worst sample is 9.0% long, inside the 10% limit.

The supply line of the first budget (0.5%) is not met: the ramp mirror's gain rises 1.4% from 0.8 to 1.0 V, and the trimmed width moves 0.8 to 1.3% over the supply range. It is inside the measured deterministic figure above.

The scale mismatch must fit the trim range that the corners leave, about 4% at each end. At slow the reference's I_X/I_H has 2.3% sigma since its output sinks became replicas of each core's K-unit side (`verify/scale_shares.py`, 30 samples), and the yield bench's twelve reference copies gave 3.0 and 3.1% at slow (commit bc75244). The mismatch record (`make mismatch`, made before that change, when I_X/I_H had 6.4%) gives the trimmed widths and the TRIM histogram over 30 samples at slow, and the yield bench below counts the dies that end outside the range.

## Offset storage

The comparator's first stage is a PMOS pair folded into NMOS sinks, with a PMOS mirror load, and a second stage that is a PMOS common-source device. Its own offset (6.9 mV sigma at slow in the first circuit, 12.6 mV in the present one without storage) is stored in every NMOS phase.

A timer inside the comparator raises the burst bias once a 19.3 um square MIM capacitor, charged from each PHASE rise by a copy of four of the ramp mirror's output units (about 10 nA), passes the built-in offset of an unbalanced PMOS pair, about 0.1 V. The trim holds the ramp current in proportion to `C_R`, so the timer follows the trimmed die rather than C times R. It trips 9.5 us after PHASE rises at tt with TRIM 7, 11.4 us at slow with TRIM 2 and 8.1 us at fast with TRIM 13 (pulse runs of 140 us on the loop testbench's deck with the cells of commit 7d98b47, extracted). The first two timers, on a copy of the comparator's own bias, tripped 13.5 us or more into PHASE high at slow and left some dies too little storage (see the failure notes). From then until PHASE falls the pair's INP gate sits on VTH, the mirror's output device is a diode onto a 1 pF store that couples its gate to the mirror's diode, and the second stage stores its trip point on a 200 fF coupling capacitor. Storage ends at the PHASE fall, and a hold, timed by the same RC as the break-before-make delay with twice its capacitor, keeps the burst on until RUN takes over. The offset is therefore stored at the bias and the common mode of the decision.

| Figure | Value | Run |
|---|---|---|
| trip error sigma after storage | 0.36 mV at slow | comparator_offset, 30 samples, schematic |
| trip error sigma without storage | 12.6 mV at slow | comparator_offset_unstored, 30 samples, schematic |
| phase margin of the storage loops | 99.8, 99.0, 106.0 deg | storage_loop, tt, slow, fast, schematic |
| `t_d` at 70 mV/us, VTH = 0.1 V | 87.4, 77.5, 98.2 ns | comparator bench, tt, slow, fast, schematic |

The residual's figure was 0.29 mV before a device was added to the comparator's storage timer. The added device moves the mismatch draw of every device after it, so the 30 samples are new dies, and a sigma from 30 samples is known to about 13%. With the device placed last in the cell, so that the pair keeps its earlier draws, the same run gives 0.287 mV (`signoff sim ... offset --corner slow --samples 30` on a copy). The row's margin is therefore thin, and a larger pair has not been tried.

## Ramp ceiling

A ceiling detector ends any pulse that the comparator misses. A capacitive tap takes about 0.58 of the ramp, and a small two-stage comparator compares it with a level of a quarter copy of I_H (from iref's IB_CEIL output) times 3.5 MOhm of res_xhigh_po, about 0.13 V at tt. The level is I_H times R and the ramp's current is I_H times the trim's ratio, so the ceiling follows the ramp's scale through the corners and the trim. The detector has its own bias diode and stays biased between pulses (about 0.12 uA), since switching its branches kicked the ramp mirror's gate. With STOP held low at CODE 15 and TRIM 7, the ceiling ends the pulse after 4.3 us at tt, 5.5 us at slow and 3.3 us at fast, and after 3.3 to 5.6 us over the seven crossings (schematic).

## Closed loop

![Code trajectory](img/code_trajectory.png)

At 60 mV the zero crossing lies between codes 0 and 1 at every corner, and the search walks down from code 8 and dithers between them from cycle 9 or 10. At 150 mV it dithers between 8 and 9 from the first cycle (7 and 8 at slow). The largest turn-off current once settled is 0.85 mA at tt, 0.95 mA at slow and 1.08 mA at fast, against 2.0 mA. At tt and fast READY is high before the first PHASE rise, which is the skipped edge, so code 7 already runs in cycle 2. At slow READY rises at 52 us, after that rise, so the skipped edge is the next one and code 8 runs twice.

## Reference start-up

![Reference start-up](img/reference_start.png)

The start-up circuit injects into both cores during the supply ramp and turns itself off once both cores carry current. It also pulls the ramp mirror's gate below its level, since the hp core's current alone took about 30 us to slew that gate of about 5 pF down from VDD. READY rises after both cores have settled and a further delay timed by the hp core, 30 to 51 us after the supply starts. By then the xhp core's start-up overshoot has mostly decayed. The first pulse after READY is within 0.59% of the width that the timer settles to at code 0 and within 0.49% at code 15 (first_pulse bench at tt, slow and fast, extracted DAC, commit c7983ad). READY follows the start-up transient to about 0.26 V while VDD is still near 0.34 V, early in the supply ramp, and a PHASE fall in that window starts no pulse at any corner (powerup bench). The loops of both beta-multiplier cores keep at least 8.9 dB of margin below unity gain (stability bench, slow).

## Supply current

| Block | Current at 0.8 V, 27 C |
|---|---|
| iref | 0.29 uA at 0.8 and 0.9 V |
| dac | 0.18 uA at code 15 |
| ramp | 0.14 uA, and 0.12 uA for the ceiling detector |
| comparator | 0.11 uA idle, 4.5 uA during storage and the ramp |
| zcs_latch, pulse_control | under 0.01 uA |
| zcs_search | 4.6 nA at tt, 4.4 nA at slow, routed cells from the kit's SPICE (`make search_cells`) |

The iref figure comes from the startup bench and the comparator's from the comparator bench (both at 0.9 V). The dac, ramp, zcs_latch and pulse_control figures come from block runs with bench bias sources that are not kept as testbenches. The comparator bursts for about 5.5 us of every PHASE high at tt for the storage as well as during the ramp. The total, 1.929 uA for the analog blocks plus 4.6 nA for the search logic's routed cells, comes from the supply bench over whole 40 us cycles at code 15 (tt, 0.8 V, extracted).

## Model and yield

The real-number model computes each width from the delay equation, with one value for every DAC unit, trim unit, `N0`, `I_H` and the comparator's residual offset. Fitted from block runs at tt, it comes within 10.5 ns of the whole timer's widths at every code (model_agreement, extracted DAC).

The yield bench takes each block's mismatch from copies of it in one mismatch run, fits the nominal model at the corner and at the tester's 27 C and 0.9 V, and trims 10,000 model dies by the production procedure. A die is good when codes 0 and 15 are within the trim rows' limits at the corner and every step is positive. The figures below are the two samples of the yield row at tt and 0.8 V in the whole run that the README cites.

| Figure | Sample 1 | Sample 2 |
|---|---|---|
| DAC unit sigma | 5.6% | 6.0% |
| `N0` sigma | 1.6% | 0.8% |
| trim input and output unit sigma | 6.6%, 4.3% | 4.9%, 4.3% |
| comparator residual offset sigma | 0.26 mV | 0.33 mV |
| I_X/I_H sigma | 1.8% | 0.9% |
| rejected dies, range misses, step misses | 0, 0, 0 | 0, 0, 0 |
| worst code 0 and code 15 error | 9.0%, 3.7% | 9.3%, 3.7% |
| least step | 8.1 ns | 0.08 ns |
| yield | 100% | 100% |

Each sigma comes from 8 or 12 copies, so it is known to about 20 to 27%. At slow and fast (two samples each, `signoff sim ... yield` on commit bc75244, not in CI) the yield was 99.99 and 99.97% at slow, with up to 226 dies at TRIM 0 or 15, and 100% at fast. The least step and the worst code-0 error show where the margin is thin: the DAC unit's mismatch moves single steps, and the trim range binds at slow.

## Layout

The DAC is drawn common-centroid by `layout/dac.py`, a block of 79.4 by 47.0 um. Its unit sources, the three `N0` composites and the eight strings of the bias diode lie symmetrically about the array's centre, with dummy columns at both ends, and R_L's four segments lie between five dummy segments. The other blocks are not drawn yet.

![DAC layout](img/dac_layout.png)
