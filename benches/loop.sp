loop: the trimmed timer in closed loop with the power stage and the search logic

.include $ROOT/cells/zcs_timer.spice
.include $ROOT/benches/power_stage.inc

.param vteg=0.06

* supply ramp from zero, so that the reference starts as on silicon
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 10
Vvout vout 0 {vout}

* TEG and inductor
Vteg teg_source 0 {vteg}
Rteg teg_source teg 5
Lmain teg lx 100u
Rmain lx vsw 0.5

* PHASE at 25 kHz, high for the 15 us NMOS phase. The first fall, at 55 us,
* comes after READY at every corner (READY rises at 30 to 51 us), so the run
* holds 20 whole cycles.
Vphase phase_source 0 pulse(0 {vdd} 40u 5n 5n 15u 40u)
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

.save i(Lmain) v(pgate) v(phase) v(supply) v(xtimer.vth) v(code0) v(code1) v(code2) v(code3)

.control
set num_threads=1

* The switch node rings at about 150 ns after each pulse and sets the step
* there. 100 ns is the largest step in the NMOS phase.
tran 5n 842u 0 100n uic

* one 5 ns grid keeps the record small enough for the measurement
linearize i(Lmain) v(pgate) v(phase) v(supply) v(xtimer.vth) v(code0) v(code1) v(code2) v(code3)
let vdd_set = vecmax(v(supply))
let code = (8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / vdd_set
wrdata loop.txt i(Lmain) v(pgate) v(phase) code v(supply) v(xtimer.vth)
.endc
.end
