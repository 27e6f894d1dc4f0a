supply current of each block at code 15 over three 40 us cycles
.include $ROOT/benches/supply_stimulus.inc

* the timer's blocks as zcs_timer joins them, each on its own 0 V ammeter from VDD
Viref vdd vdd_iref 0
Vdac vdd vdd_dac 0
Vramp vdd vdd_ramp 0
Vcmp vdd vdd_cmp 0
Vctl vdd vdd_ctl 0
Vlatch vdd vdd_latch 0
xiref vdd_iref 0 ix_dac ih_ramp ib_cmp ib_ceil ready iref
xdac vdd_dac 0 ix_dac code0 code1 code2 code3 vth dac
xramp vdd_ramp 0 ih_ramp trim0 trim1 trim2 trim3 run ramp ceil ib_ceil itimer ramp
xcmp vdd_cmp 0 ib_cmp ramp vth run phase stop itimer comparator
xctl vdd_ctl 0 phase ready stop ceil run pmos_on pulse_control
xlatch vdd_latch 0 vsw vout pgate early zcs_latch

.option method=gear trtol=1 reltol=1e-4
.save v(pmos_on) v(ready) i(Vsupply) i(Viref) i(Vdac) i(Vramp) i(Vcmp) i(Vctl) i(Vlatch)
.control
set num_threads=1
tran 5n 200u 0 100n uic
meas tran pulse_on when v(pmos_on)=0.4 rise=3
meas tran supply_avg avg i(Vsupply) from=80u to=200u
meas tran iref_avg avg i(Viref) from=80u to=200u
meas tran dac_avg avg i(Vdac) from=80u to=200u
meas tran ramp_avg avg i(Vramp) from=80u to=200u
meas tran cmp_avg avg i(Vcmp) from=80u to=200u
meas tran ctl_avg avg i(Vctl) from=80u to=200u
meas tran latch_avg avg i(Vlatch) from=80u to=200u
let idd_total = -supply_avg * 1e6
let idd_iref = iref_avg * 1e6
let idd_dac = dac_avg * 1e6
let idd_ramp = ramp_avg * 1e6
let idd_comparator = cmp_avg * 1e6
let idd_pulse_control = ctl_avg * 1e6
let idd_latch = latch_avg * 1e6
echo "idd_analog_ua = $&idd_total"
echo "idd_iref_ua = $&idd_iref"
echo "idd_dac_ua = $&idd_dac"
echo "idd_ramp_ua = $&idd_ramp"
echo "idd_comparator_ua = $&idd_comparator"
echo "idd_pulse_control_ua = $&idd_pulse_control"
echo "idd_latch_ua = $&idd_latch"
.endc
.end
