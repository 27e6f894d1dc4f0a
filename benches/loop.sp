loop: the trimmed timer in closed loop with the power stage and the search logic

.include $ROOT/cells/zcs_timer.spice
.include $ROOT/benches/power_stage.inc

.param vteg=0.06
.param inductor=100u

* supply ramp from zero, so that the reference starts as on silicon
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 10
Vvout vout 0 {vout}

* TEG and inductor
Vteg teg_source 0 {vteg}
Rteg teg_source teg 5
Lmain teg lx {inductor}
Rmain lx vsw 0.5

* PHASE at 25 kHz, high for the 15 us NMOS phase. The first fall, at 55 us,
* comes after READY on the nominal die at every corner (READY rises at 30 to
* 51 us), so the run holds 20 whole cycles. A mismatched die at slow can take
* until 56 us, so its runs set a later first_fall, here and in .control.
.param first_fall=55u
Vphase phase_source 0 pulse(0 {vdd} {first_fall - 15u} 5n 5n 15u 40u)
Rphase phase_source phase 1k

* TRIM as the tester picked it for this die, following the supply ramp
.param trim_code=7
.param trim_bit0={trim_code - 2*floor(trim_code/2)}
.param trim_bit1={floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2={floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_bit3={floor(trim_code/8)}
Vtrim0 trim0_level 0 pwl(0 0 10u {vdd*trim_bit0})
Vtrim1 trim1_level 0 pwl(0 0 10u {vdd*trim_bit1})
Vtrim2 trim2_level 0 pwl(0 0 10u {vdd*trim_bit2})
Vtrim3 trim3_level 0 pwl(0 0 10u {vdd*trim_bit3})
Rtrim0 trim0_level trim0 10k
Rtrim1 trim1_level trim1 10k
Rtrim2 trim2_level trim2 10k
Rtrim3 trim3_level trim3 10k

xtimer vdd 0 vout vsw pgate phase code0 code1 code2 code3
+ trim0 trim1 trim2 trim3 pmos_on early ready zcs_timer
xpower vdd 0 vout vsw phase pmos_on pgate power_stage

* Search logic in Icarus. The bridges switch at vdd/2 and drive vdd.
* RST_N follows READY, after a 100 ns high start: Icarus takes no reset
* edge from an input that is already low at time zero.
Vinit init_source 0 pwl(0 {vdd} 100n {vdd} 101n 0)
atobits [phase early ready init_source] [d_phase d_early d_ready d_init] tobits
.model tobits adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
areset [d_ready d_init] d_rst_n resetgate
.model resetgate d_or rise_delay=100p fall_delay=100p
asearch [d_phase d_rst_n d_ready d_early] [d_code3 d_code2 d_code1 d_code0] search
* ngspice lowercases the netlist, quoted paths too, so the compiled search is
* copied into the run folder and named there without a folder.
.model search d_cosim simulation="ivlng" sim_args=["zcs_search.vvp"] delay=1n
atolevels [d_code3 d_code2 d_code1 d_code0] [code3_drive code2_drive code1_drive code0_drive] tolevels
.model tolevels dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n
Rcode0 code0_drive code0 1k
Rcode1 code1_drive code1 1k
Rcode2 code2_drive code2 1k
Rcode3 code3_drive code3 1k

* Hold monitor. At each PHASE rise, as the search steps, the code of the cycle
* that ends is shifted into r1, r2 and r3, and a match of r1 with r3 (the code
* came back to its value of two cycles before) into a five-stage chain. The
* search moves one step a cycle, so six matches in a row are eight cycles
* within two adjacent codes, and HELD rises 0.5 us after that PHASE rise. A
* valid bit keeps the PHASE rise before the first fall out. The flops switch
* 1 ns after PHASE, with the search's outputs, so that the monitor adds few
* time points. The run ends at HELD: a run paused and resumed at the end of
* each cycle moved the later pulse ends (design failure note "Loop run paused
* between cycles").
ahold_one hold_one hold_pullup
.model hold_pullup d_pullup
ahold_started hold_one d_phase NULL NULL started NULL hold_flop
ahold_r1_3 d_code3 d_phase NULL NULL r1_3 NULL hold_flop
ahold_r1_2 d_code2 d_phase NULL NULL r1_2 NULL hold_flop
ahold_r1_1 d_code1 d_phase NULL NULL r1_1 NULL hold_flop
ahold_r1_0 d_code0 d_phase NULL NULL r1_0 NULL hold_flop
ahold_r1_v started d_phase NULL NULL r1_v NULL hold_flop
ahold_r2_3 r1_3 d_phase NULL NULL r2_3 NULL hold_flop
ahold_r2_2 r1_2 d_phase NULL NULL r2_2 NULL hold_flop
ahold_r2_1 r1_1 d_phase NULL NULL r2_1 NULL hold_flop
ahold_r2_0 r1_0 d_phase NULL NULL r2_0 NULL hold_flop
ahold_r2_v r1_v d_phase NULL NULL r2_v NULL hold_flop
ahold_r3_3 r2_3 d_phase NULL NULL r3_3 NULL hold_flop
ahold_r3_2 r2_2 d_phase NULL NULL r3_2 NULL hold_flop
ahold_r3_1 r2_1 d_phase NULL NULL r3_1 NULL hold_flop
ahold_r3_0 r2_0 d_phase NULL NULL r3_0 NULL hold_flop
ahold_r3_v r2_v d_phase NULL NULL r3_v NULL hold_flop
.model hold_flop d_dff clk_delay=1n ic=0
ahold_same3 [r1_3 r3_3] same3 hold_xnor
ahold_same2 [r1_2 r3_2] same2 hold_xnor
ahold_same1 [r1_1 r3_1] same1 hold_xnor
ahold_same0 [r1_0 r3_0] same0 hold_xnor
.model hold_xnor d_xnor rise_delay=1p fall_delay=1p
ahold_match [same3 same2 same1 same0 r3_v] match hold_and
ahold_match1 match d_phase NULL NULL match1 NULL hold_flop
ahold_match2 match1 d_phase NULL NULL match2 NULL hold_flop
ahold_match3 match2 d_phase NULL NULL match3 NULL hold_flop
ahold_match4 match3 d_phase NULL NULL match4 NULL hold_flop
ahold_match5 match4 d_phase NULL NULL match5 NULL hold_flop
ahold_all [match match1 match2 match3 match4 match5] held hold_and
.model hold_and d_and rise_delay=1p fall_delay=1p
ahold_late held held_late hold_late
.model hold_late d_buffer rise_delay=500n fall_delay=1p
ahold_level [held_late] [held_level] hold_bridge
.model hold_bridge dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
Rheld held_level 0 1meg

* breakpoints at the pulse edges, held while STOP is high
.include $ROOT/benches/solver_guard.inc
xguard xtimer.ramp xtimer.vth xtimer.stop xtimer.ceil xtimer.stop pgate phase ready solver_guard end_tick=5n hold_tick=5n

* A looser reltol saves CPU time, and the pulse edges move by about 5 ns
* against reltol 2e-3. KLU is left out: at slow and 60 mV it took one step
* into a false solution in which a segment of R_L sat at -30 kV, the kit's
* voltage coefficient made that segment's resistance negative, and VTH and VDD
* were held up for the rest of the run. Gear, as in the width decks: with the
* trapezoidal rule, one 12 ns step at slow, 120 ns into a pulse, reset
* pulse_control's latch while the comparator's hold fell and no reset input
* moved.
.option reltol=3e-3 method=gear

* upper rail for the run's VTH watch
Vrail rail_top 0 {vdd + 0.1}

.save i(Lmain) v(pgate) v(phase) v(supply) v(xtimer.vth) v(code0) v(code1) v(code2) v(code3) v(rail_top) v(ready) v(held_level)

.control
set num_threads=1

* The run ends at HELD, or after 20 cycles. VTH outside the rails stops it at
* once: the solver has left the circuit, and a run in that state crawls to its
* time-out.
let first_fall = 55u
let tran_stop = first_fall + 40u * 19 + 27u
stop when v(xtimer.vth) < -0.1
stop when v(xtimer.vth) > v(rail_top)
stop when v(held_level) > 0.5

* The switch node rings at about 150 ns after each pulse and sets the step
* there. 100 ns is the largest step in the NMOS phase.
tran 5n $&tran_stop 0 100n uic

* rail watch
let last = length(time) - 1
let vth_end = v(xtimer.vth)[last]
let top_end = v(rail_top)[last]
if (vth_end lt -0.1) or (vth_end gt top_end)
  let time_us = time[last] * 1e6
  echo "rail: VTH reads $&vth_end V at $&time_us us, outside the rails"
  quit 1
end
let run_end_us = time[length(time) - 1] * 1e6
echo "run_end_us = $&run_end_us"

* READY must rise before the first PHASE fall, or the first cycle is not the search's first
let vdd_set = vecmax(v(supply))
let ready_level = vdd_set / 2
meas tran ready_rise when v(ready)=$&ready_level rise=1

* One 5 ns grid keeps the record small enough for the measurement. It runs on to
* the tran's stop time, so the rows after run_end_us are dropped when it is read.
linearize i(Lmain) v(pgate) v(phase) v(supply) v(xtimer.vth) v(code0) v(code1) v(code2) v(code3)
let vdd_set = vecmax(v(supply))
let code = (8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / vdd_set
wrdata loop.txt i(Lmain) v(pgate) v(phase) code v(supply) v(xtimer.vth)
.endc
.end
