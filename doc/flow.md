# Search logic: stock flow and cells at the rail

zcs_search holds CODE and the armed flag in five registers clocked by the rising edge of PHASE, and READY at the PHASE fall in a sixth, all with RST_N as an asynchronous reset. We take it through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd) with one script, and then simulate the routed cells from the kit's SPICE netlists at the macro's 0.8 V rail, where the kit has no Liberty.

| Port | Direction | Timing in the macro |
|---|---|---|
| PHASE | in | 25 kHz clock, high for the 15 us NMOS phase |
| RST_N | in | asynchronous reset, released with no relation to PHASE |
| READY | in | sampled at each PHASE fall, changes with no relation to PHASE |
| EARLY | in | settles 15 to 20.1 us after a PHASE rise, once the pulse has ended |
| CODE[3:0] | out | must reach the DAC by the PHASE fall, 15 us after the rise |

## Running the flow

`make flow` runs `flow/flow.py`, which empties `build/flow/orfs` and calls the flow's `make finish` there on one core, with `flow/config.mk` as the design's configuration. The bench flow runs the same script under the sign-off run's own folder. The script checks that the routed netlist (6_final.v) has the RTL's ports and then prints three figures from the flow's own metrics:

| Figure | Source |
|---|---|
| route_violations | `detailedroute__route__drc_errors` of the detailed route, which must equal the violations listed in 5_route_drc.rpt |
| setup_slack_ns | `finish__timing__setup__ws` of the final report |
| hold_slack_ns | `finish__timing__hold__ws` of the final report |

The final report's session holds both corners, so its worst slack is the worse of the two, and the script also requires both corners to appear in 6_finish.rpt. A failed make, a missing report or a value that is not a finite number ends the script with an error and no figure.

## Settings

| Setting | Value |
|---|---|
| Front end | slang (`SYNTH_HDL_FRONTEND`), since the RTL is SystemVerilog |
| Corners | sky130_fd_sc_hd__ss_n40C_1v28 (slow) and sky130_fd_sc_hd__ff_n40C_1v95 (fast) |
| Derate | 5% early and late on cell and net delays, in the SDC |
| Clock uncertainty | 0.2 ns setup, 0.05 ns hold |
| Repair margins | 0.1 ns hold and setup |
| Delay cells | clkdlybuf4s, dlygate4sd and dlymetal6s kept out |
| Floorplan | 60 by 60 um die, core from (5.52, 5.44) to (54.28, 54.4) um, placement density 0.4 |
| conb_1 | one site of padding on each side before every legalising step, since it breaks npc.2 beside some cells |

The slow view is the kit's lowest-supply Liberty (1.28 V, -40 C) and the fast view its fastest. Nothing in the kit covers 0.8 to 1.0 V, so the slack figures show that the netlist is sound at the kit's own corners, and the SPICE runs below show its function and delay at the rail.

The flow was first run without excluding the delay cells. It then took clkdlybuf4s50_1 for all six port buffers, which the Liberty corners time in nanoseconds but which delayed CODE by 3.6 us after the PHASE rise at ss, 0 C and 0.8 V (`signoff sim signoff/delaytrim.toml search_cells --corner slow`, the deck of commit 3ced730 on the netlist of commit 7b52d2a).

The flow's own timing repair after clock tree synthesis is kept. Reading the SDC again once the tree is built matters where port budgets are a few ns and should count from the tree's latency. Ours are microseconds.

## Constraints

`flow/constraint.sdc` constrains PHASE at its real 40 us period. Every clocked path is a few ns long at the Liberty corners against microseconds of budget, so the setup figure comes from the bound on the asynchronous inputs, and hold slack is the other figure that tells us something. The clock keeps its default waveform, with the fall at 20 us rather than 15 us, because the flow's global route step creates the clock again without one. That would allow 5 us too much only on a path from a rising-edge register to a falling-edge one, and there is none.

EARLY gets input delays of 15 us (min) and 20.1 us (max) after the rise. CODE gets an output delay of 35 us, so it is due 5 us after the rise, which leaves the DAC 10 us to settle before the PHASE fall. RST_N changes with no relation to PHASE, so in place of a clocked check it gets a 10 ns bound to its registers (set_max_delay with -ignore_clock_latency, and no hold check). After a reset every CODE register holds its value at the next PHASE rise and only armed changes, so a release close to that edge only delays the search by one cycle. READY gets the same bound. Inputs are driven by an inv_2 and each output carries 50 fF.

The script also fails when the flow's check_setup, run at the floorplan, reports a port without a delay or an unconstrained or unclocked pin, so a new port of the RTL cannot pass unconstrained.

## Results

| Figure | Value | Limit | Path |
|---|---|---|---|
| route_violations | 0 | at most 0 | |
| setup_slack_ns | 5.245 | at least 0 | an asynchronous input against its 10 ns bound, slow corner |
| hold_slack_ns | 0.231 | at least 0 | fast corner |

These come from the flow run of `make search_cells` on the sources of commit bb27fd3, the RTL with READY. Before READY was added, `signoff sim signoff/delaytrim.toml flow --corner tt` on commit 3f25c3d gave 0 violations, 8.746 ns (RST_N to the CODE[3] register) and 0.273 ns (CODE[3] register to itself) in 118 s of wall time on one core. The worst clocked setup path, from the CODE[3] register to its port at the slow corner, has 4990 ns of slack. On commit 3f25c3d, before READY, the routed block had 35 cells: five registers, 19 gates, six port buffers (five buf_1 and a buf_2 on RST_N), a clock tree of three clkbuf_8 and a clkbuf_1 load, and the conb_1 that ties armed's input high.

## Cells at the macro's rail

`make search_cells` runs the flow into `build/flow`, writes its routed netlist as a SPICE subcircuit with `flow/to_spice.py`, and runs the deck `benches/search_cells.sp` at the slow corner (ss, 0.8 V, 0 C) and at tt, 27 C and 0.8 V. The subcircuit's ports are VDD, VSS and then the RTL's ports in their order, with bus bits from 0 up (CODE_0 to CODE_3).

The netlist writer reads 6_final.v, from which the flow leaves out its physical-only cells, so taps, decaps and fill are not simulated. Wire capacitance is not included either. The kit's cell netlists give no junction areas, so each transistor gets those of a 0.29 um diffusion, as our own schematics do. The cells are copied under new names (zcs_search__inv_1 for sky130_fd_sc_hd__inv_1), because sign-off replaces a subcircuit that carries a kit cell's name with the kit's own netlist, which has no junction areas.

The deck ramps the supply through 10 Ohm, releases RST_N at 5 us and clocks PHASE from 10 us, with every input fed through 1 kOhm with 5 ns edges and every CODE bit loaded with 20 fF. EARLY is high at the first rise, which must be skipped, high at the next two, low at the three after and high at the last. CODE is read before the first rise and 10 us after each rise, and each bit must be below 20% or above 80% of the rail. The expected codes are 8, 8, 9, 10, 9, 8, 7 and 8.

| Corner | code_errors | code_delay_ns | idd_avg_ua | idd_idle_ua |
|---|---|---|---|---|
| slow (ss, 0.8 V, 0 C) | 0 | 717 | 0.00435 | 0.00017 |
| tt, 0.8 V, 27 C | 0 | 66 | 0.00457 | 0.00018 |

These come from `make search_cells` on the RTL with READY (the same run as the flow figures above). READY is high from 3 us, before the reset is released. code_delay_ns is the time from the PHASE rise to the later of the two CODE bits that change when 9 becomes 10. idd_avg_ua averages the supply current over six whole PHASE cycles, and idd_idle_ua over 19 us with PHASE low and EARLY steady. Nearly all of the current flows at the PHASE and EARLY edges, and leakage is about 0.15 nA. The supply bench adds the 4.6 nA at tt and 0.8 V by hand in place of the earlier 0.05 uA estimate of the search logic.

The bench search_cells is declared in `signoff/delaytrim.toml` but no row uses it, since its netlist comes from the flow's run and benches share no results.
