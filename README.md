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

Every figure below comes from one whole run of `make test` (CI's `.ci/run`) on a clean clone, named with the table, in which `signoff run signoff/dac.toml` ended in SIGNOFF PASS and `signoff run signoff/delaytrim.toml` in SIGNOFF OPEN. The DAC is drawn, and every bench that holds it simulates its capacitance-only extraction (view "extracted"). The other blocks are simulated from their schematics with junction areas and estimated wire loads. The trim rows name `ramp` as their cell, so signoff reports them as on the schematic until the ramp is drawn, although their DAC is extracted too. The corners are tt (0.9 V, 27 C), slow (ss, 0.8 V, 0 C, resistors and capacitors high) and fast (ff, 1.0 V, 70 C, resistors and capacitors low).

RESULTS_TABLES

## What is drawn

The DAC is the first block drawn. `make layout` runs `layout/dac.py`, which writes `build/gds/dac.gds`, a block of 79.4 by 47.0 um. Its PMOS sources form one array of 27 diffusion columns through two gate rows of IBIAS. Each bit's units, the three N0 composites and the eight strings of the bias diode lie symmetrically about the array's centre, and two dummy columns close each end. The steering switches, one pair for each bit and for N0, and the code inverters sit beside the array. R_L's four segments lie under it, each between two dummy segments. An n-tap ring ties the well to VDD and a p-tap ring around the block is VSS. `signoff run signoff/dac.toml` signs off its DRC (KLayout's deck and Magic's full rules), its LVS, its extraction, a row of its own on the threshold's steps at static codes (vth_dnl, at most 0.1 LSB: 0.0045, 0.0053 and 0.0029 LSB at tt, slow and fast), and a planted layout fault, one bit-3 pair's drain on the dummies' net, which LVS and vth_dnl both catch.

![DAC layout](doc/img/dac_layout.png)

## Records outside CI

Three runs are too long for CI. Each is a make target whose script writes its record to `doc/` with the date and the commit it ran on.

- `make convergence` runs the width benches as CI runs them against the same decks at a fixed 0.5 ns step, with no breakpoint guard, at ff, 0 C, 1.0 V and at slow. CONVERGENCE_SENTENCE
- `make crossings` runs each block's shortest bench at seven crossings of the specification's ranges (ss at 70 C, ff at 0 C, ff at 70 C and 0.8 V, tt with passives high at 70 C and low at 0 C, sf and fs at 27 C). No row is missed at any of them (record of 2026-12-22 04:35 UTC, commit 9829dbc).
- `make mismatch` gives each block's share of the mismatch and 30 trimmed dies at the slow corner. The width's scale has 6.7% sigma (I_X/I_H 6.5%, the DAC's gain 1.7%, the ramp mirror 1.0%), the N0 cell 8.0 ns sigma at code 0, and after trim code 0 comes out at 509 ns with 11.5 ns sigma and code 15 at 2458 ns with 69 ns sigma. 7 of the 30 dies end at TRIM 0, out of range, and 2 of them miss 6% at code 15 (record of 2026-12-22 04:26 UTC, commit 201e4cc).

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
