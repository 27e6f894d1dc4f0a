# hibzcs_delaytrim: zero-current-switching timer

This is the zero-current-switching (ZCS) timer of a thermoelectric harvester's boost converter, a hard macro on SKY130. A 4-bit CODE sets how long the output PMOS conducts, from 0.5 us at code 0 to 2.5 us at code 15 in 133 ns steps, after one production trim, from a 0.8 to 1.0 V rail over 0 to 70 C. It serves a TEG of 60 to 180 mV behind 5 Ohm with a 100 uH inductor.

The DAC sets the threshold of a linear ramp, so the width is linear in code:

    t(CODE) = C_R * R_H * (R_L / R_X) * k * f(TRIM) * (N0 + CODE) + t_d

res_xhigh_po appears in the matched ratio `R_L/R_X`, where its coefficient cancels, and as an 18% share of `R_H`, which offsets part of res_high_po's drift. The trim removes the spread of `C_R*R_H`, and `t_d` is the comparator and gate delay.

```
 TRIM[3:0]                      PHASE, READY                 VSW VOUT PGATE
    |                             |                            |   |   |
 +--v---+  I_R     +------+ ramp  |   +------------+ PMOS_ON  +-v---v---v-+
 | ramp |--------->| C_R  |-------+-->| comparator |--------->| zcs_latch |--> EARLY
 +--^---+          +------+       |   +-----^------+ pulse_   +-----------+      |
    | I_H                         |         | V_TH  control                      |
 +--+---------+   I_X   +-----+   |         |                                    |
 | iref       |-------->| dac |---+---------+     +------------+                 |
 | xhp core   |         +--^--+                   | zcs_search |<----------------+
 | hp core    |            +------ CODE[3:0] <----|   (RTL)    |<-- PHASE, READY, RST_N
 +------------+                                   +------------+
```

## Results

Every figure below but width_drift's comes from one whole run of `make test` (CI's `.ci/run`) on a clean clone of commit d0346e9, 2026-12-23 (UTC), at a checkout path with capital letters, with an empty HOME and only the shared folder beside it, in which `signoff run signoff/dac.toml` and `signoff run signoff/delaytrim.toml` both ended in SIGNOFF PASS (44 of 44 rows, 3 of 3 planted faults). Commit 55dba9b then corrected res_xhigh_po's card coefficient, which of CI's runs only the drift bench's card runs read, so the width_drift row comes from the same kind of run on a clean clone of commit db4aeb7, in which `signoff run signoff/delaytrim.toml` ended in SIGNOFF OPEN with width_drift its one missed row, on the pending list, and every other row gave the figure below. Later commits change only documents and the text of pending rows. The DAC is drawn, and every bench that holds it simulates its capacitance-only extraction (view "extracted"). The other blocks are simulated from their schematics with junction areas and estimated wire loads. signoff reports every timer row as on the schematic, since each names a block that is not drawn yet. The corners are tt (0.9 V, 27 C), slow (ss, 0.8 V, 0 C, resistors and capacitors high) and fast (ff, 1.0 V, 70 C, resistors and capacitors low).

| Row | Limit | Worst figure | Where | View | Status |
|---|---|---|---|---|---|
| code15_after_trim | at most 6% | 0.60% | tt, 1.0 V | extracted DAC | met |
| code0_after_trim | at most 10% | 3.21% | fast, 0.8 V | extracted DAC | met |
| dnl | at most 0.5 LSB | 0.0053 LSB | fast | extracted DAC | met |
| steps_positive | at least 0 ns | 109.8 ns in 30 samples | slow, sample 21 | extracted DAC | met |
| ref_startup | at most 100 us | 51.9 us | slow | schematic | met |
| ref_stability | at least 6 dB | 8.89 dB | slow | schematic | met |
| zcs_typical | at most 2.0 mA | 1.03 mA | tt, 150 mV | extracted DAC | met |
| search_settle | at most 16 cycles | 9 cycles | slow, 60 mV | extracted DAC | met |
| zcs_current | at most 2.0 mA | 1.08 mA | slow, 60 mV | extracted DAC | met |
| supply_current | at most 2.0 uA | 1.95 uA | tt, 0.8 V | extracted DAC | met, with the search logic's cells from their own run |
| model_agreement | at most 40 ns | 8.7 ns | tt | extracted DAC | met |
| yield (stretch) | at least 99.9% | 100% in both samples | tt, 0.8 V, 10,000 model dies a sample | model, sigmas from the extracted DAC's and the other blocks' copies | met |
| rtl_bench | 0 failures | 0 | | RTL and model | met |
| rtl_reset | 0 outputs | 0 | | RTL | met |
| flow_violations | 0 | 0 | | routed | met |
| flow_setup, flow_hold | at least 0 ns | 5.245, 0.231 ns | slow and fast Liberty, 5% derate | routed | met |

The project's own rows, one for each design-review case that no locked row sees:

| Row | Limit | Figures (tt, slow, fast) | View | Status |
|---|---|---|---|---|
| comparator_delay | at most 150 ns | 87.1, 77.1, 97.7 ns | schematic | met |
| comparator_offset | at most 0.37 mV sigma | 0.268 mV at slow, 30 samples | schematic | met, inside the 0.28 mV aim |
| comparator_offset_unstored (stretch) | at most 0.37 mV sigma | 9.38 mV at slow, 30 samples | schematic | printed for comparison |
| storage_loop_margin | at least 60 deg | 99.8, 99.0, 106.0 deg | schematic | met |
| latch_decision | -0.5 to 0.5 mA | 0.013, 0.102, -0.006 mA | schematic | met |
| ceiling_end | 3 to 6 us | 4.34, 5.35, 3.45 us | schematic | met |
| powerup_no_early_pulse | at most 0 | 0, 0, 0 | extracted DAC | met |
| powerup_break_before_make | at least 10 ns | 20.0, 47.2, 11.4 ns | extracted DAC | met |
| powerup_ramp_pulses | at most 0 | 0, 0, 0 | extracted DAC | met |
| powerup_glitch_covered | at least 1 | 2, 3, 1 | extracted DAC | met |
| first_pulse_code0 | at most 2% | 1.20% short, 0.37%, 0.89% | extracted DAC | met |
| first_pulse_code15 | at most 1% | 0.87% short, 0.22%, 0.89% | extracted DAC | met, with little margin (pending, first_pulse_margin) |
| width_drift | at most 0.5%, the project's aim | 0.95% at tt (-0.36% at 0 C, +0.95% at 70 C, share at the card's factor; run of commit db4aeb7) | extracted DAC | missed (pending, width_drift) |
| supply_term | at most 0.5% | 0.063% at tt (0.8 against 1.0 V) | extracted DAC | met |
| step_00_sigma to step_14_sigma | at most 0.1 LSB sigma each | 0.018 to 0.071 LSB at slow, 30 samples (0.071 at 7 to 8, 0.051 at 3 to 4 and 11 to 12) | extracted DAC | met |
| vth_dnl (DAC configuration) | at most 0.1 LSB | 0.0019, 0.0025, 0.0013 LSB | extracted | met |

The tester trims the die at 27 C and 0.9 V from its widths at TRIM 3 and picks TRIM 7 at tt, 2 at slow and 13 at fast. At tt the trimmed width runs from 498 ns at code 0 to 2513 ns at code 15 (first_pulse bench, settled), and the model, fitted from block runs at the same corner, comes within 8.7 ns of it at every code. The drift bench runs the nominal die trimmed at 27 C and 0.9 V at 0 and 70 C with the res_xhigh_po share of `R_H` at the model card's factor, which ngspice drops, and beside it the plain run (-1.15% and +2.03%, which every other row sees). In closed loop the search settles between codes 0 and 1 at 60 mV at every corner and within 9 cycles. The supply figure is 1.942 uA measured on the analog blocks plus 4.6 nA for the search logic's routed cells, taken from their own run at tt and 0.8 V (`make search_cells`). Over its 30 mismatch samples at slow the dnl bench's worst die has a DNL of 0.146 LSB. The plots in `doc/datasheet.md` are drawn from the same run by `doc/plots.py`.

CI took 1376 s in all on 8 cores, inside the 30-minute aim, and 9,922 s of CPU (165 CPU-minutes), past the 150 that must hold now and the 120 that a two-core machine needs (pending, ci_cpu). `.ci/run` prints both. `make cpu_table` writes the CPU time of each bench run in a run folder to `doc/cpu.md`, here from the same run: the 33 dnl runs took 94 CPU-minutes (145 to 215 s a run), the six loop runs 23 and the six trim runs 6.4, and the other benches about 34 minutes of wall time in all. The same CI on commit 76e0634, an hour earlier and with the same figures, printed 202 CPU-minutes, with every run about a quarter dearer (a dnl sample 181 to 246 s), so the CPU figure moves with the machine's state by that much. Run alone, a nominal dnl run at slow takes 186 s, and the 1 pF on VTH and the DAC's cascodes add about 5% each. The loop bench ends a run 0.5 us after the PHASE rise that closes the eighth cycle in a row within two adjacent codes, or after 20 cycles, and every width and loop bench stops at once when VTH leaves the rails. The dnl bench's mismatch samples run at the TRIM that the tester picks for the nominal die at their corner and skip the tester step. Each group of equal mirror units in the ramp and the reference is one instance with `m` and `mult` (the kit scales its mismatch by `mult`). Matched units should be repeated instances, as the layout will draw them, but with them restored the dnl run at fast did not finish within its 30 minutes in a clean-clone CI run on b8e088a, not yet diagnosed (pending, matched_instances). The misses stand in `signoff/pending`.

## What is drawn

The DAC is the first block drawn. `make layout` runs `layout/dac.py`, which writes `build/gds/dac.gds`, a block of 79.4 by 69.3 um (5502 um2). Its PMOS units are 3.5/20 um, seven times the area of the first 1/10 um units, so that every code step keeps under 0.1 LSB sigma of mismatch. They form one array of 13 diffusion columns through two gate rows of IBIAS, with a cascode row of L = 1 um at each end. Every unit and every diode unit thus has its own cascode of the same width, gate on IBIAS, which holds its source-drain drop at about 0.1 V, and the drains of the cascodes are the contact regions at the two ends of each column. The bias diode's drains reach the cascode poly through contacts in the gaps beside them, so only the bits and the dummies need tracks there. The four pair columns of bit 3, the two of bit 2 and the two of the bias diode are placed symmetrically about the array's centre. The three centre columns hold bit 0, the two units of bit 1 and the three units of N0, and a narrow dummy column closes each end. N-tap islands between the gate rows, in four gaps placed symmetrically, keep every diffusion within 15 um of a well tap. The steering switches, one pair for each bit and for N0, and the code inverters sit beside the array. R_L's four segments lie under it, each between two dummy segments. An n-tap ring ties the well to VDD and a p-tap ring around the block is VSS. `signoff run signoff/dac.toml` signs off its DRC (KLayout's deck and Magic's full rules), its LVS, its extraction, a row of its own on the threshold's steps at static codes (vth_dnl, at most 0.1 LSB: 0.0019, 0.0025 and 0.0013 LSB at tt, slow and fast with the cascodes drawn), and a planted layout fault, one bit-3 pair's drains on the dummies' net, which LVS and vth_dnl both catch.

![DAC layout](doc/img/dac_layout.png)

## Model and search logic

`model/zcs_timer_model.sv` is a real-number model of the timer behind the pins that the search logic sees. It computes each width from the delay equation, with a value for every DAC unit, every trim unit of the ramp mirror, the `N0` current, `I_H`, the comparator's residual offset and `t_d` against the ramp slope. Each value starts from a parameter and can be set by a testbench between pulses, so one compiled model runs any number of dies. The model bench fits the nominal values from this run's block runs at the corner (the reference, DAC, ramp and comparator as the timer joins them, with RUN and PHASE from bench sources, and the comparator bench), runs the model at all 16 codes and compares it with the whole timer's widths on the extracted DAC.

The yield bench takes the mismatch from copies of each block in one mismatch run: 8 DACs (unit, `N0` and gain sigma), 12 ramp mirrors swept over TRIM (trim input and output units and the fixed units' gain), 8 comparators that store their offset and then trip on a ramp, and 12 references (`I_X/I_H`, the scale that the trim must absorb). It fits the nominal model at the corner and at the tester's 27 C and 0.9 V, draws 10,000 dies from a fixed seed, trims each by the production procedure on its tester widths at TRIM 3, and counts a die good when codes 0 and 15 at the corner are within the trim rows' limits and every step is positive. A rejected die counts as lost.

The model leaves out pulse_control's delays, the spread of the comparator's bias from the reference and of its delay (only the stored offset is drawn), the ceiling's mismatch, the width jitter, the offset storage's timer, everything that happens before READY, and the supply and temperature as inputs, since each fit holds at its own conditions. A die keeps the same relative mismatch at the tester's conditions and at the corner, the block copies run from ideal bias currents, each group is drawn independently, and `C_R` and the tester are taken as exact. Each sigma comes from 8 or 12 copies, so it is known to about 20 to 27%, and the model's own error against the transistors (model_agreement) is not added. The fixed values `C_R`, `R_L` and the mirror gain only scale products that the fit sets.

zcs_search steps CODE at each PHASE rise only when the PHASE fall before it found READY high, since pulse_control starts no pulse otherwise and EARLY would be stale, and the skipped first edge after reset waits for READY too. Its self-checking testbench drives the model and a behavioural inductor, checks the code trajectory against values computed in the testbench (reset to 8, the skipped edge, one step a cycle, saturation, settling within 16 cycles from 60 to 180 mV, and READY low for five cycles with EARLY high), and the reset test releases RST_N at eleven points of the PHASE cycle and looks for X or Z on CODE. The stock flow takes it through sky130_fd_sc_hd at the kit's slow and fast Liberty corners with a 5% derate, and `make search_cells` simulates the routed cells from the kit's SPICE at 0.8 V, where the kit has no Liberty (`doc/flow.md`).

## Records outside CI

Four runs are too long for CI. Each is a make target whose script writes its record to `doc/` with the date and the commit it ran on.

- `make convergence` runs the pulse run behind the trim, dnl and model benches as CI runs it, all 16 codes at TRIM 7 in one run, against the same deck with every step at 0.5 ns and no breakpoint guard, four codes a run, each run past code 0 after the two codes before it, at ff, 0 C, 1.0 V and at slow. Every width agrees within 0.30 ns (doc/convergence.md, runs of 2026-12-23 on commit 76e0634), inside the 2 ns bound. The first run on the cascoded DAC compared the reference's first pulses, still on the DAC's settling tail, and gave 3.60 ns (failure note on the convergence reference).
- `make crossings` runs each block's shortest bench at seven crossings of the specification's ranges (ss at 70 C, ff at 0 C, ff at 70 C and 0.8 V, tt with passives high at 70 C and low at 0 C, sf and fs at 27 C). No row is missed at any of them (doc/crossings.md, runs of 2026-12-23 on commit f56ce0c's cells).
- `make mismatch` gives each block's share of the mismatch and 30 trimmed dies at the slow and the fast corner. At slow the width's scale has 3.14% sigma (I_X/I_H 2.80%, the DAC's gain 0.96%, the ramp mirror 1.06%) and the N0 cell 5.3 ns sigma at code 0, and after trim code 0 comes out at 505 ns with 7.2 ns sigma and code 15 at 2476 ns with 32 ns sigma. At fast the scale has 2.54% sigma, and code 0 comes out at 488 ns and code 15 at 2512 ns. Every die is within the aim of 7% at code 0 and 4.2% at code 15 (worst 3.52% and 4.18% at slow, 4.33% and 2.05% at fast), but one die at slow ends at TRIM 0 and two at fast at TRIM 15 (pending, trim_range; doc/mismatch.md, runs of 2026-12-23 on commit 6b34cf9).
- `make loop_mismatch` runs the closed loop at 60 mV on five fixed-seed mismatched dies at slow, with the first PHASE fall after their latest READY, and on the nominal die at tt with 80 and 120 uH. All eight runs, the nominal die at slow included, settle within 8 cycles, at 0.71 to 1.14 mA at slow and 1.19 and 1.05 mA at 80 and 120 uH (doc/loop_mismatch.md, runs of 2026-12-23 07:22 UTC on commit f56ce0c).

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 0.8 to 1.0 V | internal rail |
| VOUT | analog in | 1.0 V | converter output, the PMOS switch's source |
| VSW | analog in | -0.7 to 1.7 V | switch node, sensed after PMOS turn-off |
| PGATE | in | 0 to VOUT | power PMOS gate, times the latch |
| PHASE | in | VDD | 25 kHz, high for the 15 us NMOS phase |
| CODE[3:0] | in | VDD | delay code from the search |
| TRIM[3:0] | in | VDD | production trim, static |
| PMOS_ON | out | VDD | high while the PMOS must conduct |
| EARLY | out | VDD | high when the inductor current was still positive at turn-off |
| READY | out | VDD | both reference cores settled |

A pulse starts only on a PHASE fall that finds READY high. PMOS_ON rises at least 10 ns after PHASE falls and is held low while PHASE is high. A ceiling on the ramp ends any pulse that the comparator misses, after 4.3 us at tt, 5.5 us at slow and 3.3 us at fast (ceiling bench at TRIM 7). The comparator stores its offset in the last microseconds of every PHASE high, so PHASE must stay high for its full 15 us.

## Using it

Two commands do all the set-up on a fresh machine and run the work:

    make timer     # the timer at the typical corner: widths at every code, loop at 60 and 150 mV
    make test      # build from source, unit tests, then signoff run on each configuration

`make test` is what CI runs (`.ci/run`). The project needs the sign-off command `signoff`, which is installed on the design machines. Only a last line of SIGNOFF PASS from `signoff run` is signed off. Until every row is met, the run ends in SIGNOFF OPEN, and the rows still open are listed with their reasons in `signoff/pending`, which CI prints. While designing, one bench at one corner is run with

    signoff sim signoff/delaytrim.toml BENCH --corner tt

Three records are too long for CI and are made by their own targets, each written to `doc/` by its script with the run's date and commit:

    make convergence   # the width benches' pulse run as CI runs it against a fixed 0.5 ns step, at ff, 0 C, 1.0 V and at slow
    make crossings     # each block's shortest bench at seven crossings of the specification's ranges
    make mismatch      # block sigmas and 30 trimmed dies at the slow corner

The search logic has its own targets:

    make rtl_bench     # the self-checking search testbench around the timer model, and the reset test
    make flow          # the stock OpenROAD flow on zcs_search (sky130_fd_sc_hd)
    make search_cells  # the routed cells from the kit's SPICE at 0.8 V, slow and tt

The other tools are ngspice 45 (with d_cosim), Icarus Verilog, KLayout's Python module (`$PYTHON_EXE`) for the layout script, OpenROAD-flow-scripts in `$FLOW_HOME` (with Yosys, OpenROAD and KLayout) for the search logic, and Python 3 with numpy and pytest, whose packages `make setup` installs from `requirements.txt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit for each block, and `zcs_timer` joining them |
| `layout/` | the DAC's layout script and the script that draws its picture |
| `rtl/` | `zcs_search.sv`, the sequential code search, and its testbenches in `rtl/tb/` |
| `model/` | the real-number model of the timer, and the testbench that prints its widths for the model bench |
| `flow/` | the stock flow's configuration, constraints and script for zcs_search, and the netlist writer for its SPICE run |
| `benches/` | ngspice decks, and the trim and loop command benches that run the production trim first |
| `delaytrim/` | the production trim procedure and the measurements that the benches print |
| `sizing/` | gm/ID tables with their sweep, the resistor temperature record and the first-cut sizing |
| `signoff/` | the sign-off configurations (the timer, and the drawn DAC), the locked limits and the pending list |
| `verify/` | runs made outside CI: the width benches against a fine fixed step, the crossings, and mismatch at the slow corner |
| `doc/` | the datasheet, the design review, the generated records of the `verify/` runs and notes on design failures |
| `tests/` | unit tests of the Python code, and the planted faults' patches |
