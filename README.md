# hibzcs_delaytrim: zero-current-switching timer

This is the zero-current-switching (ZCS) timer of a thermoelectric harvester's boost converter, a hard macro on SKY130. A 4-bit CODE sets how long the output PMOS conducts, from 0.5 us at code 0 to 2.5 us at code 15 in 133 ns steps, after one production trim, from a 0.8 to 1.0 V rail over 0 to 70 C. It serves a TEG of 60 to 180 mV behind 5 Ohm with a 100 uH inductor.

The DAC sets the threshold of a linear ramp, so the width is linear in code:

    t(CODE) = C_R * R_H * (R_L / R_X) * k * f(TRIM) * (N0 + CODE) + t_d

res_xhigh_po appears only as the matched ratio `R_L/R_X`, so its temperature coefficient cancels. The trim removes the spread of `C_R*R_H`, and `t_d` is the comparator and gate delay.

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
 | hp core    |            +------ CODE[3:0] <----|   (RTL)    |<-- PHASE, RST_N
 +------------+                                   +------------+
```

## Results

Every figure below comes from one whole run of `make test` (CI's `.ci/run`) on commit a8f8216, 2026-12-22 (UTC), in which `signoff run signoff/delaytrim.toml` ended in SIGNOFF OPEN. At that commit no block was drawn, so all are from transistor-level schematics with junction areas and estimated wire loads, and no row was signed off. The corners are tt (0.9 V, 27 C), slow (ss, 0.8 V, 0 C, resistors and capacitors high) and fast (ff, 1.0 V, 70 C, resistors and capacitors low).

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| code15_after_trim | at most 6% | 2.13% | slow, 1.0 V | met |
| code0_after_trim | at most 10% | 4.00% | slow, 0.8 V | met |
| dnl | at most 0.5 LSB | 0.010 LSB | slow | met |
| steps_positive | at least 0 ns | 70.7 ns | slow, sample 23 of 30 | met |
| ref_startup | at most 100 us | 42.9 us | slow | met |
| zcs_typical | at most 2.0 mA | 1.02 mA | tt, 150 mV | met |
| search_settle | at most 16 cycles | 9 cycles | slow, 60 mV | met |
| zcs_current | at most 2.0 mA | 1.14 mA | slow, 60 mV | met |
| supply_current | at most 2.0 uA | 1.13 uA | tt, 0.8 V | met, search logic estimated |
| model_agreement | at most 40 ns | | | not built |
| yield (stretch) | at least 99.9% | | | not built |
| rtl_bench, rtl_reset | 0 | | | not built |
| flow_violations, flow_setup, flow_hold | 0 | | | not built |

The project's own rows, one for each design-review case that no locked row sees:

| Row | Limit | Figures (tt, slow, fast) | Status |
|---|---|---|---|
| comparator_delay | at most 150 ns | 113.9, 101.1, 117.3 ns | met |
| latch_decision | -0.5 to 0.5 mA | 0.013, 0.102, -0.006 mA | met |
| ceiling_end | 3 to 6 us | 5.62, 9.42, 3.25 us | missed at slow, pending |
| powerup_no_early_pulse | at most 0 | 0, 0, 0 | met |
| powerup_break_before_make | at least 10 ns | 20.1, 46.4, 11.4 ns | met |

At tt the width runs from 506 ns at code 0 to 2505 ns at code 15 with TRIM 7. The trim bench picks TRIM 7 at tt, 2 at slow and 13 at fast. In closed loop the search settles between codes 0 and 1 at 60 mV and between 8 and 9 at 150 mV. The supply figure is 1.08 uA measured on the analog blocks plus 0.05 uA estimated for the search logic's cells, which run as RTL. The plots in `doc/datasheet.md` are drawn from the same run by `doc/plots.py`.

CI took 652 s of wall time on 8 cores against the 30-minute aim. One run of each bench at tt, measured with `/usr/bin/time` around `signoff sim` while up to five runs shared the 8 cores, took this much CPU:

| Bench | CPU | Aim |
|---|---|---|
| loop (tester trim, then 20 cycles at 60 mV) | 250 s | 240 s, missed |
| dnl (16 pulses) | 68 s | 60 s, missed |
| powerup | 39 s | 60 s |
| trim (two runs of two pulses) | 34 s | 60 s |
| supply (0.8 V) | 33 s | 60 s |
| ceiling | 16 s | 60 s |
| startup | 14 s | 60 s |
| comparator | 7 s | 60 s |
| latch | 6 s | 60 s |

Both misses stand in `signoff/pending`.

## The drawn DAC

The DAC is the first block drawn. `make layout` runs `layout/dac.py`, which writes `build/gds/dac.gds`, a block of 79.4 by 47.0 um. Its PMOS sources form one array of 27 diffusion columns through two gate rows of IBIAS. Each bit's units, the three N0 composites and the eight strings of the bias diode lie symmetrically about the array's centre, and two dummy columns close each end. The steering switches, one pair for each bit and for N0, and the code inverters sit beside the array. R_L's four segments lie under it, each between two dummy segments. An n-tap ring ties the well to VDD and a p-tap ring around the block is VSS.

![DAC layout](doc/img/dac_layout.png)

Every bench that holds the DAC simulates its capacitance-only extraction. `signoff run signoff/dac.toml` signs off its DRC, LVS and extraction, a row of its own on the threshold's steps at static codes, and a planted layout fault. These figures come from single `signoff sim` runs without mismatch:

| Figure | Corner | Extracted DAC | DAC schematic |
|---|---|---|---|
| width at code 0 (dnl) | tt | 505.2 ns | 505.4 ns |
| width at code 15 (dnl) | tt | 2416.9 ns | 2418.4 ns |
| dnl_max_lsb (dnl) | tt | 0.0079 LSB | 0.0068 LSB |
| dnl_max_lsb (dnl) | slow | 0.0107 LSB | 0.0098 LSB |
| vth_dnl_lsb (dac_steps) | tt, slow, fast | 0.0045, 0.0053, 0.0029 LSB | 0.0006 LSB at tt |

### Offset storage

The comparator has since been given offset storage, which the run above predates. A timer inside it, fed from its own bias, raises the burst 8 to 10 us after PHASE rises. For the rest of PHASE high the pair's INP gate sits on VTH, the mirror's output device is a diode onto a 1 pF store that couples its gate to x1, and the second stage stores its trip point on a 200 fF coupling capacitor. Storage ends at the PHASE fall, and the burst stays on into RUN, so the offset is stored at the bias and common mode of the decision. The width benches now hold PHASE high for the whole 15 us between pulses. These figures come from `signoff sim` runs of single benches on the schematic:

| Row | Limit | Figures | Status |
|---|---|---|---|
| comparator_offset | at most 0.37 mV sigma | 0.239 mV at slow, 30 samples | met |
| comparator_offset_unstored (stretch) | at most 0.37 mV sigma | 9.10 mV at slow, 30 samples | missed, for comparison only |
| storage_loop_margin | at least 60 deg | 99.8, 99.0, 106.0 deg (tt, slow, fast) | met |
| comparator_delay | at most 150 ns | 87.3, 77.3, 98.2 ns (tt, slow, fast) | met |
| supply_current | at most 2.0 uA | 1.74 uA at tt, 0.8 V | met |
| code15_after_trim | at most 6% | 1.92% (tt, 1.0 V), 2.43% (slow, 0.8 V) | met |
| code0_after_trim | at most 10% | 4.09% (tt, 1.0 V), 1.00% (slow, 0.8 V) | met |
| dnl | at most 0.5 LSB | 0.020 LSB at tt | met |

The offset row's bound is the comparator's share of the random budget at code 0. With the trim's deterministic error, 30 ns is left for random terms at 3.29 sigma, which is 9.1 ns sigma. The `N0` cell takes 6.9 ns, which leaves 5.9 ns for the comparator, and one mV costs up to 16 ns at code 0. At tt the trim bench picks TRIM 7, and the tester's widths are 482 ns at code 0 and 2473 ns at code 15, since the comparator is now about 27 ns faster. The trim bench picks TRIM 3 at slow. One run of each new bench at tt (comparator at every corner) took 27 to 31 s of CPU for comparator, 4 s for one offset sample (125 s for all 30), 2 s for storage_loop, 105 s for trim (both supplies) and 141 to 160 s for dnl.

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

A pulse starts only on a PHASE fall that finds READY high. PMOS_ON rises at least 10 ns after PHASE falls and is held low while PHASE is high. A ceiling on the ramp ends any pulse that the comparator misses, after 5.6 us at tt (3.3 us at fast and 9.4 us at slow, which is still open).

## Using it

Two commands do all the set-up on a fresh machine and run the work:

    make timer     # the timer at the typical corner: widths at every code, loop at 60 and 150 mV
    make test      # build from source, unit tests, then signoff run on each configuration

`make test` is what CI runs (`.ci/run`). The project needs the sign-off command `signoff`, which is installed on the design machines. Only a last line of SIGNOFF PASS from `signoff run` is signed off. Until every row is met, the run ends in SIGNOFF OPEN, and the rows still open are listed with their reasons in `signoff/pending`, which CI prints. While designing, one bench at one corner is run with

    signoff sim signoff/delaytrim.toml BENCH --corner tt

Three records are too long for CI and are made by their own targets, each written to `doc/` by its script with the run's date and commit:

    make convergence   # the width benches as CI runs them against a fixed 0.5 ns step, at ff, 0 C, 1.0 V and at slow
    make crossings     # each block's shortest bench at seven crossings of the specification's ranges
    make mismatch      # block sigmas and 30 trimmed dies at the slow corner

The other tools are ngspice 45 (with d_cosim), Icarus Verilog, KLayout's Python module (`$PYTHON_EXE`) for the layout script, and Python 3 with numpy and pytest, whose packages `make setup` installs from `requirements.txt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit for each block, and `zcs_timer` joining them |
| `layout/` | the DAC's layout script and the script that draws its picture |
| `rtl/` | `zcs_search.sv`, the sequential code search |
| `benches/` | ngspice decks, and the trim and loop command benches that run the production trim first |
| `delaytrim/` | the production trim procedure and the measurements that the benches print |
| `sizing/` | gm/ID tables with their sweep, the resistor temperature record and the first-cut sizing |
| `signoff/` | the sign-off configurations (the timer, and the drawn DAC), the locked limits and the pending list |
| `verify/` | runs made outside CI: the width benches against a fine fixed step, the crossings, and mismatch at the slow corner |
| `doc/` | the datasheet, the design review, the generated records of the `verify/` runs and notes on design failures |
| `tests/` | unit tests of the Python code, and the planted faults' patches |
