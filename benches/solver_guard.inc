* solver_guard: breakpoints at the timer's pulse edges, loading no node

* The solver's charge tolerance does not see the small logic nodes, so at long
* steps it took the whole pulse end (comparator, pulse_control, PGATE and the
* latch decision) in one step, and the width moved with the tolerances by up to
* 77 ns. XSPICE oscillators put breakpoints every end_tick from the ramp coming
* within 10 mV of VTH until 30 ns after its reset, for 30 ns after STOP or CEIL
* falls, which can be microseconds later, and every hold_tick while HOLD is
* high. The testbenches hold them for as long as STOP is high, since a step
* across its fall flipped pulse_control back into a second pulse. They put one
* every 1 ns for 100 ns after PHASE falls, and for 30 ns after PGATE starts to
* rise. READY keeps them off during the supply ramp. The instance reads ramp, vth, stop and
* ceil inside zcs_timer by name, so a rename there must be followed in the
* testbenches.
.subckt solver_guard RAMP VTH STOP CEIL HOLD PGATE PHASE READY end_tick=5n hold_tick=5n

* senses
anear [%vd(RAMP VTH)] [near_d] sense_near
.model sense_near adc_bridge in_low=-0.01 in_high=-0.01 rise_delay=1p fall_delay=1p
alogic [STOP CEIL HOLD PHASE READY] [stop_d ceil_d hold_d phase_d ready_d] sense_logic
.model sense_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
apgate [PGATE] [pgate_up] sense_pgate
.model sense_pgate adc_bridge in_low=0.2 in_high=0.2 rise_delay=1p fall_delay=1p

* pulse end, and the fall of STOP or CEIL long after it
ahold near_d near_late hold_end
.model hold_end d_buffer rise_delay=1p fall_delay=30n
astop_late stop_d stop_late hold_end
aceil_late ceil_d ceil_late hold_end
astop_fell [~stop_d stop_late] stop_fell guard_and
aceil_fell [~ceil_d ceil_late] ceil_fell guard_and
.model guard_and d_and rise_delay=1p fall_delay=1p
abusy [near_late stop_fell ceil_fell] busy_d guard_or
.model guard_or d_or rise_delay=1p fall_delay=1p
aend [busy_d ready_d] end_window guard_and
ahold_window [hold_d ready_d] hold_window guard_and

* pulse start and latch clock
adelay_phase ~phase_d phase_low_late delay_start
.model delay_start d_buffer rise_delay=100n fall_delay=1p
astart [~phase_d ~phase_low_late ready_d] start_window guard_and
adelay_pgate pgate_up pgate_late delay_latch
.model delay_latch d_buffer rise_delay=30n fall_delay=1p
alatch [pgate_up ~pgate_late ready_d] latch_window guard_and
afine [start_window latch_window] fine_window guard_or

* breakpoint sources
alevel [end_window hold_window fine_window] [end_level hold_level fine_level] guard_bridge
aend_ticks end_level end_pulses guard_end
.model guard_end d_osc cntl_array=[0 0.3 0.4 2] freq_array=[1k 1k {0.5/end_tick} {0.5/end_tick}]
+ rise_delay=1p fall_delay=1p
ahold_ticks hold_level hold_pulses guard_hold
.model guard_hold d_osc cntl_array=[0 0.3 0.4 2] freq_array=[1k 1k {0.5/hold_tick} {0.5/hold_tick}]
+ rise_delay=1p fall_delay=1p
afine_ticks fine_level fine_pulses guard_fine
.model guard_fine d_osc cntl_array=[0 0.3 0.4 2] freq_array=[1k 1k 500meg 500meg] rise_delay=1p fall_delay=1p
aticks [end_pulses hold_pulses fine_pulses] [end_pulse_level hold_pulse_level fine_pulse_level] guard_bridge
.model guard_bridge dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p
Rend_level end_level 0 1meg
Rhold_level hold_level 0 1meg
Rfine_level fine_level 0 1meg
Rend_pulses end_pulse_level 0 1meg
Rhold_pulses hold_pulse_level 0 1meg
Rfine_pulses fine_pulse_level 0 1meg

.ends solver_guard
