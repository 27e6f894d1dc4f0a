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
asearch [d_phase d_rst_n d_early] [d_code3 d_code2 d_code1 d_code0] search
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/zcs_search.vvp"] delay=1n
atolevels [d_code3 d_code2 d_code1 d_code0] [code3_drive code2_drive code1_drive code0_drive] tolevels
.model tolevels dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n
Rcode0 code0_drive code0 1k
Rcode1 code1_drive code1 1k
Rcode2 code2_drive code2 1k
Rcode3 code3_drive code3 1k

* Solver guard. The solver's charge tolerance does not see the small logic
* nodes, so it stepped across the whole pulse end (comparator, pulse_control,
* PGATE and the latch decision) in one 17 ns step, and the StrongARM settled
* on the wrong side. At STOP falling, a 6 ns step flipped pulse_control's
* RUN latch back into a second pulse. XSPICE oscillators now put breakpoints
* every 5 ns from the ramp coming within 10 mV of VTH until 30 ns after STOP
* and CEIL have fallen, and every 1 ns for 30 ns after PGATE starts to rise.
* READY keeps them off during the supply ramp. The guard loads no node, and
* it reads ramp, vth, stop and ceil inside zcs_timer by name, so a rename
* there must be followed here.
aguard_in [%vd(xtimer.ramp xtimer.vth)] [d_near] guard_sense
.model guard_sense adc_bridge in_low=-0.01 in_high=-0.01 rise_delay=1p fall_delay=1p
aguard_end_in [xtimer.stop xtimer.ceil] [d_stop d_ceil] tobits
aguard_busy [d_near d_stop d_ceil] d_busy guard_or
.model guard_or d_or rise_delay=1p fall_delay=1p
aguard_hold d_busy d_busy_long guard_hold
.model guard_hold d_buffer rise_delay=1p fall_delay=30n
aguard_pgate [pgate] [d_pgate_up] guard_pgate
.model guard_pgate adc_bridge in_low=0.2 in_high=0.2 rise_delay=1p fall_delay=1p
aguard_delay d_pgate_up d_pgate_late guard_delay
.model guard_delay d_buffer rise_delay=30n fall_delay=1p
aguard_end [d_busy_long d_ready] d_coarse guard_gate
aguard_start [d_pgate_up ~d_pgate_late d_ready] d_fine guard_gate
.model guard_gate d_and rise_delay=1p fall_delay=1p
aguard_level [d_coarse d_fine] [coarse fine] guard_bridge
aguard_coarse coarse d_tick_coarse guard_coarse
.model guard_coarse d_osc cntl_array=[0 0.3 0.4 2] freq_array=[1k 1k 100meg 100meg] rise_delay=1p fall_delay=1p
aguard_fine fine d_tick_fine guard_fine
.model guard_fine d_osc cntl_array=[0 0.3 0.4 2] freq_array=[1k 1k 500meg 500meg] rise_delay=1p fall_delay=1p
aguard_out [d_tick_coarse d_tick_fine] [tick_coarse tick_fine] guard_bridge
.model guard_bridge dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p
Rcoarse coarse 0 1meg
Rfine fine 0 1meg
Rtick_coarse tick_coarse 0 1meg
Rtick_fine tick_fine 0 1meg

* KLU and a looser reltol save about a third of the CPU time. The pulse
* edges move by about 5 ns against reltol 2e-3.
.option klu reltol=3e-3

.save i(Lmain) v(pgate) v(phase) v(vdd) v(code0) v(code1) v(code2) v(code3)

.control
set num_threads=1

* The switch node rings at about 150 ns after each pulse and sets the step
* there. 100 ns is the largest step in the NMOS phase.
tran 5n 842u 0 100n uic

* one 5 ns grid keeps the record small enough for the measurement
linearize i(Lmain) v(pgate) v(phase) v(vdd) v(code0) v(code1) v(code2) v(code3)
let vdd_end = vecmax(v(vdd))
let code = (8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / vdd_end
wrdata loop.txt i(Lmain) v(pgate) v(phase) code
.endc
.end
