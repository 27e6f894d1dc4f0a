ceiling: the ramp ceiling ends a pulse that the comparator never ends

* supply ramp from zero
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 10
Vvout vout 0 {vout}

* PHASE high for 15 us of every 40 us, one fall at 75 us well after READY
Vphase phase_source 0 pulse(0 {vdd} 20u 5n 5n 15u 40u)
Rphase phase_source phase 1k

* CODE 15 and TRIM 7
Rcode0 code0 vdd 10k
Rcode1 code1 vdd 10k
Rcode2 code2 vdd 10k
Rcode3 code3 vdd 10k
Rtrim0 trim0 vdd 10k
Rtrim1 trim1 vdd 10k
Rtrim2 trim2 vdd 10k
Rtrim3 trim3 0 10k

* the timer's blocks, with the comparator's output left unconnected
xiref vdd 0 ix_dac ih_ramp ib_cmp ib_ceil ready iref
xdac vdd 0 ix_dac code0 code1 code2 code3 vth dac
xramp vdd 0 ih_ramp trim0 trim1 trim2 trim3 run ramp ceil ib_ceil itimer ramp
xcmp vdd 0 ib_cmp ramp vth run phase cmp_out itimer comparator
Ccmp_out cmp_out 0 5f

* STOP held low, so only CEIL can end the pulse
Rstop stop 0 10k
xctl vdd 0 phase ready stop ceil run pmos_on pulse_control

* power-stage driver input
xload_p load_out pmos_on vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_n load_out pmos_on 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_pmos_on pmos_on 0 20f

* Breakpoints at the pulse start, where a 16 ns step at fs flipped pulse_control's
* latch back at the end of its set pulse, and every 10 ns while the ramp is above VTH.
.include $ROOT/benches/solver_guard.inc
xguard ramp vth stop ceil 0 load_out phase ready solver_guard end_tick=10n hold_tick=10n

* Gear integration: with trapezoidal steps PMOS_ON rang by 0.1 V from step
* to step and the measurement caught a false fall.
.option method=gear

.save v(pmos_on) v(ceil) v(ramp) v(vdd) v(ready)

.control
set num_threads=1
tran 10n 90u 0 20n uic
let half = vecmax(v(vdd)) / 2
meas tran t_on when v(pmos_on)=$&half rise=1 from=70u
meas tran t_off when v(pmos_on)=$&half fall=1 from=70u
meas tran ramp_peak max v(ramp) from=70u to=85u
let ceiling = (t_off - t_on) * 1e6
echo "ceiling_us = $&ceiling"
* mirror headroom: the ramp's slope just before the trip against its slope early on
let early_from = t_on + 0.3e-6
let early_to = t_on + 1.3e-6
let late_from = t_off - 0.6e-6
let late_to = t_off - 0.1e-6
meas tran ramp_early_from find v(ramp) at=$&early_from
meas tran ramp_early_to find v(ramp) at=$&early_to
meas tran ramp_late_from find v(ramp) at=$&late_from
meas tran ramp_late_to find v(ramp) at=$&late_to
let slope_ratio = ((ramp_late_to - ramp_late_from) / 0.5e-6) / ((ramp_early_to - ramp_early_from) / 1e-6)
echo "ramp_slope_ratio = $&slope_ratio"
echo "ramp_at_ceiling_v = $&ramp_peak"
.endc
.end
