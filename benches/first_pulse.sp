first_pulse: pulse widths from the first PHASE fall after READY, CODE fixed, TRIM 7

.include $ROOT/cells/zcs_timer.spice
.param code=0

* supply ramp through a small source resistance
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 10

* converter side: VOUT held, VSW held near 0
Vvout vout_source 0 {vout}
Rvout vout_source vout 1
Vvsw vsw_source 0 0
Rvsw vsw_source vsw 100

* Time since READY passed half the final supply, in us, on a 1 F integrator. PHASE is made
* from it, so its first fall comes 0.1 us after READY at every corner, and the later ones
* follow on a 19.5 us period, low for 4.5 us, so that the comparator stores its offset in
* the 15 us of PHASE high before each of them.
Bsince 0 since I = 1e6 * 0.5 * (1 + tanh(50 * (v(ready) - {vdd} / 2)))
Csince since 0 1
Rsince since 0 1e12
Bphase phase_source 0 V = v(vdd) * (1 - 0.5 * (1 + tanh(400 * (v(since) + 0.65 - 19.5 * floor((v(since) + 0.65) / 19.5) - 0.75)))
+ * 0.5 * (1 + tanh(400 * (5.25 - v(since) - 0.65 + 19.5 * floor((v(since) + 0.65) / 19.5)))))
Rphase phase_source phase 1k

* CODE from the run's code parameter, TRIM 7, both following the supply through 10k
Vcode0 code0_source 0 pwl(0 0 10u {vdd * (code - 2 * floor(code / 2))})
Vcode1 code1_source 0 pwl(0 0 10u {vdd * (floor(code / 2) - 2 * floor(code / 4))})
Vcode2 code2_source 0 pwl(0 0 10u {vdd * (floor(code / 4) - 2 * floor(code / 8))})
Vcode3 code3_source 0 pwl(0 0 10u {vdd * floor(code / 8)})
Rcode0 code0_source code0 10k
Rcode1 code1_source code1 10k
Rcode2 code2_source code2 10k
Rcode3 code3_source code3 10k
Rtrim0 trim0 vdd 10k
Rtrim1 trim1 vdd 10k
Rtrim2 trim2 vdd 10k
Rtrim3 trim3 0 10k

* power PMOS gate from PMOS_ON through a kit inverter on VOUT
XPgate pgate pmos_on vout vout sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNgate pgate pmos_on 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cpgate pgate 0 50f

xtimer vdd 0 vout vsw pgate phase code0 code1 code2 code3 trim0 trim1 trim2 trim3 pmos_on early ready zcs_timer
Cearly early 0 5f
Cready ready 0 5f

* upper rail for the VTH watch
Vrail rail_top 0 {vdd + 0.1}

* the dnl bench's solver settings, whose widths agree with a fixed 2 ns step within 1 ns
.option method=gear trtol=1 reltol=2e-4
.save v(pmos_on) v(phase) v(ready) v(vdd) v(xtimer.vth) v(rail_top)

.control
set num_threads=1

* VTH outside the rails stops the run at once with the time, and ngspice exits 1
stop when v(xtimer.vth) < -0.1
stop when v(xtimer.vth) > v(rail_top)
tran 4n 160u 0 50n uic
let last = length(time) - 1
let vth_end = v(xtimer.vth)[last]
let top_end = v(rail_top)[last]
if (vth_end lt -0.1) or (vth_end gt top_end)
  let time_us = time[last] * 1e6
  echo "rail: VTH reads $&vth_end V at $&time_us us, outside the rails"
  quit 1
end

wrdata first_pulse.dat v(pmos_on) v(phase) v(ready) v(vdd) v(xtimer.vth)
.endc

.end
