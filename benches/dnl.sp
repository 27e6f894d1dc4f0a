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

* PHASE on a 6 us period, low for 4.5 us, first fall at 50 us once READY is up.
* The window holds the longest widths of the mismatch runs at the slow corner.
Vphase phase_source 0 pwl(0u 0 10u {vdd} 50u {vdd} 50.005u 0 54.5u 0 54.505u {vdd}
+ 56u {vdd} 56.005u 0 60.5u 0 60.505u {vdd} 62u {vdd} 62.005u 0 66.5u 0 66.505u {vdd}
+ 68u {vdd} 68.005u 0 72.5u 0 72.505u {vdd} 74u {vdd} 74.005u 0 78.5u 0 78.505u {vdd}
+ 80u {vdd} 80.005u 0 84.5u 0 84.505u {vdd} 86u {vdd} 86.005u 0 90.5u 0 90.505u {vdd}
+ 92u {vdd} 92.005u 0 96.5u 0 96.505u {vdd} 98u {vdd} 98.005u 0 102.5u 0 102.505u {vdd}
+ 104u {vdd} 104.005u 0 108.5u 0 108.505u {vdd} 110u {vdd} 110.005u 0 114.5u 0
+ 114.505u {vdd} 116u {vdd} 116.005u 0 120.5u 0 120.505u {vdd} 122u {vdd} 122.005u 0
+ 126.5u 0 126.505u {vdd} 128u {vdd} 128.005u 0 132.5u 0 132.505u {vdd} 134u {vdd}
+ 134.005u 0 138.5u 0 138.505u {vdd} 140u {vdd} 140.005u 0 144.5u 0 144.505u {vdd})
Rphase phase_source phase 1k

* CODE counts up, each step 0.5 us into PHASE high
Vcode0 code0_source 0 pwl(0u 0 55u 0 55.005u {vdd} 61u {vdd} 61.005u 0 67u 0 67.005u {vdd}
+ 73u {vdd} 73.005u 0 79u 0 79.005u {vdd} 85u {vdd} 85.005u 0 91u 0 91.005u {vdd} 97u {vdd}
+ 97.005u 0 103u 0 103.005u {vdd} 109u {vdd} 109.005u 0 115u 0 115.005u {vdd} 121u {vdd}
+ 121.005u 0 127u 0 127.005u {vdd} 133u {vdd} 133.005u 0 139u 0 139.005u {vdd})
Vcode1 code1_source 0 pwl(0u 0 61u 0 61.005u {vdd} 73u {vdd} 73.005u 0 85u 0 85.005u {vdd}
+ 97u {vdd} 97.005u 0 109u 0 109.005u {vdd} 121u {vdd} 121.005u 0 133u 0 133.005u {vdd})
Vcode2 code2_source 0 pwl(0u 0 73u 0 73.005u {vdd} 97u {vdd} 97.005u 0 121u 0
+ 121.005u {vdd})
Vcode3 code3_source 0 pwl(0u 0 97u 0 97.005u {vdd})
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
xguard xtimer.ramp xtimer.vth xtimer.stop xtimer.ceil xtimer.stop pgate phase ready solver_guard end_tick=2n hold_tick=5n

* Gear integration, since trapezoidal steps ring on the latch nodes. With the
* guard, default tolerances and steps of up to 100 ns give every width within
* 1 ns of a run at a fixed 0.5 ns step (doc/convergence.md).
.option method=gear klu
.save v(pmos_on) v(phase) v(ready) v(vdd)

.control
set num_threads=1
tran 4n 145.5u 0 100n uic
wrdata dnl.dat v(pmos_on) v(phase) v(ready) v(vdd)
.endc

.end
