dnl: pulse widths of the whole timer at CODE 0 to 15, TRIM 7

.include $ROOT/cells/zcs_timer.spice

* supply ramp through a small source resistance
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 10

* converter side: VOUT held, VSW held near 0
Vvout vout_source 0 {vout}
Rvout vout_source vout 1
Vvsw vsw_source 0 0
Rvsw vsw_source vsw 100

* PHASE on a 6 us period, low for 4.5 us, first fall at 65 us once READY is up.
* The window holds the longest widths of the mismatch runs at the slow corner.
Vphase phase_source 0 pwl(0u 0 10u {vdd} 65u {vdd} 65.005u 0 69.5u 0 69.505u {vdd}
+ 71u {vdd} 71.005u 0 75.5u 0 75.505u {vdd} 77u {vdd} 77.005u 0 81.5u 0 81.505u {vdd}
+ 83u {vdd} 83.005u 0 87.5u 0 87.505u {vdd} 89u {vdd} 89.005u 0 93.5u 0 93.505u {vdd}
+ 95u {vdd} 95.005u 0 99.5u 0 99.505u {vdd} 101u {vdd} 101.005u 0 105.5u 0 105.505u {vdd}
+ 107u {vdd} 107.005u 0 111.5u 0 111.505u {vdd} 113u {vdd} 113.005u 0 117.5u 0 117.505u {vdd}
+ 119u {vdd} 119.005u 0 123.5u 0 123.505u {vdd} 125u {vdd} 125.005u 0 129.5u 0
+ 129.505u {vdd} 131u {vdd} 131.005u 0 135.5u 0 135.505u {vdd} 137u {vdd} 137.005u 0
+ 141.5u 0 141.505u {vdd} 143u {vdd} 143.005u 0 147.5u 0 147.505u {vdd} 149u {vdd}
+ 149.005u 0 153.5u 0 153.505u {vdd} 155u {vdd} 155.005u 0 159.5u 0 159.505u {vdd})
Rphase phase_source phase 1k

* CODE counts up, each step 0.5 us into PHASE high
Vcode0 code0_source 0 pwl(0u 0 70u 0 70.005u {vdd} 76u {vdd} 76.005u 0 82u 0 82.005u {vdd}
+ 88u {vdd} 88.005u 0 94u 0 94.005u {vdd} 100u {vdd} 100.005u 0 106u 0 106.005u {vdd} 112u {vdd}
+ 112.005u 0 118u 0 118.005u {vdd} 124u {vdd} 124.005u 0 130u 0 130.005u {vdd} 136u {vdd}
+ 136.005u 0 142u 0 142.005u {vdd} 148u {vdd} 148.005u 0 154u 0 154.005u {vdd})
Vcode1 code1_source 0 pwl(0u 0 76u 0 76.005u {vdd} 88u {vdd} 88.005u 0 100u 0 100.005u {vdd}
+ 112u {vdd} 112.005u 0 124u 0 124.005u {vdd} 136u {vdd} 136.005u 0 148u 0 148.005u {vdd})
Vcode2 code2_source 0 pwl(0u 0 88u 0 88.005u {vdd} 112u {vdd} 112.005u 0 136u 0
+ 136.005u {vdd})
Vcode3 code3_source 0 pwl(0u 0 112u 0 112.005u {vdd})
Rcode0 code0_source code0 10k
Rcode1 code1_source code1 10k
Rcode2 code2_source code2 10k
Rcode3 code3_source code3 10k

* TRIM 7, following the supply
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

* breakpoints at the pulse edges, held while STOP is high
.include $ROOT/benches/solver_guard.inc
xguard xtimer.ramp xtimer.vth xtimer.stop xtimer.ceil xtimer.stop pgate phase ready solver_guard end_tick=2n hold_tick=20n

* Gear integration, since trapezoidal steps ring on the latch nodes. With the
* guard, default tolerances and steps of up to 100 ns give every width within
* 1 ns of a run at a fixed 0.5 ns step (make convergence).
.option method=gear klu
.save v(pmos_on) v(phase) v(ready) v(vdd)

.control
set num_threads=1
tran 4n 160.5u 0 100n uic
wrdata dnl.dat v(pmos_on) v(phase) v(ready) v(vdd)
.endc

.end
