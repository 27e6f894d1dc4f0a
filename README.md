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

RESULTS_TABLE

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

A pulse starts only on a PHASE fall that finds READY high. PMOS_ON rises at least 10 ns after PHASE falls and is held low while PHASE is high. A ceiling on the ramp ends any pulse that the comparator misses after about 5 us.

## Using it

Two commands do all the set-up on a fresh machine and run the work:

    make timer     # the timer at the typical corner: widths at every code, loop at 60 and 150 mV
    make test      # build from source, unit tests, then signoff run on each configuration

`make test` is what CI runs (`.ci/run`). The project needs the sign-off command `signoff`, which is installed on the design machines. Only a last line of SIGNOFF PASS from `signoff run` is signed off. Until every row is met, the run ends in SIGNOFF OPEN, and the rows still open are listed with their reasons in `signoff/pending`, which CI prints. While designing, one bench at one corner is run with

    signoff sim signoff/delaytrim.toml BENCH --corner tt

The other tools are ngspice 45 (with d_cosim), Icarus Verilog and Python 3 with numpy and pytest, whose packages `make setup` installs from `requirements.txt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit for each block, and `zcs_timer` joining them |
| `rtl/` | `zcs_search.sv`, the sequential code search |
| `benches/` | ngspice decks and the trim command bench |
| `delaytrim/` | the production trim procedure and the measurements that the benches print |
| `sizing/` | gm/ID tables with their sweep, the resistor temperature record and the first-cut sizing |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | the datasheet, the design review and notes on design failures |
| `tests/` | unit tests of the Python code |
