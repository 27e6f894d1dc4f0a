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

* PHASE high for the 15 us NMOS phase before each pulse and low for 4.5 us, first fall at
* 65 us once READY is up. The comparator stores its offset in the last microseconds of every
* PHASE high. PHASE stays low until 50 us, so that the first PHASE high is no longer than the
* clock's: a long first one stored the offset once for the whole run and hid a timer that did
* not trip within 15 us. The low window holds the longest widths of the mismatch runs at the
* slow corner.
Vphase phase_source 0 pwl(0u 0 50u 0 50.005u {vdd} 65u {vdd} 65.005u 0 69.5u 0 69.505u {vdd} 84.5u {vdd}
+ 84.505u 0 89u 0 89.005u {vdd} 104u {vdd} 104.005u 0 108.5u 0 108.505u {vdd} 123.5u {vdd}
+ 123.505u 0 128u 0 128.005u {vdd} 143u {vdd} 143.005u 0 147.5u 0 147.505u {vdd} 162.5u {vdd}
+ 162.505u 0 167u 0 167.005u {vdd} 182u {vdd} 182.005u 0 186.5u 0 186.505u {vdd} 201.5u {vdd}
+ 201.505u 0 206u 0 206.005u {vdd} 221u {vdd} 221.005u 0 225.5u 0 225.505u {vdd} 240.5u {vdd}
+ 240.505u 0 245u 0 245.005u {vdd} 260u {vdd} 260.005u 0 264.5u 0 264.505u {vdd} 279.5u {vdd}
+ 279.505u 0 284u 0 284.005u {vdd} 299u {vdd} 299.005u 0 303.5u 0 303.505u {vdd} 318.5u {vdd}
+ 318.505u 0 323u 0 323.005u {vdd} 338u {vdd} 338.005u 0 342.5u 0 342.505u {vdd} 357.5u {vdd}
+ 357.505u 0 362u 0 362.005u {vdd})
Rphase phase_source phase 1k

* CODE counts up, each step 0.5 us into PHASE high
Vcode0 code0_source 0 pwl(0u 0 70u 0 70.005u {vdd} 89.5u {vdd} 89.505u 0 109u 0 109.005u {vdd}
+ 128.5u {vdd} 128.505u 0 148u 0 148.005u {vdd} 167.5u {vdd} 167.505u 0 187u 0 187.005u {vdd}
+ 206.5u {vdd} 206.505u 0 226u 0 226.005u {vdd} 245.5u {vdd} 245.505u 0 265u 0 265.005u {vdd}
+ 284.5u {vdd} 284.505u 0 304u 0 304.005u {vdd} 323.5u {vdd} 323.505u 0 343u 0 343.005u {vdd})
Vcode1 code1_source 0 pwl(0u 0 89.5u 0 89.505u {vdd} 128.5u {vdd} 128.505u 0 167.5u 0
+ 167.505u {vdd} 206.5u {vdd} 206.505u 0 245.5u 0 245.505u {vdd} 284.5u {vdd} 284.505u 0
+ 323.5u 0 323.505u {vdd})
Vcode2 code2_source 0 pwl(0u 0 128.5u 0 128.505u {vdd} 206.5u {vdd} 206.505u 0 284.5u 0
+ 284.505u {vdd})
Vcode3 code3_source 0 pwl(0u 0 206.5u 0 206.505u {vdd})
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
* guard, default tolerances and steps of up to 100 ns gave every width within
* 1.2 ns of a run at a fixed 0.5 ns step, on the design before the offset
* storage (make convergence).
.option method=gear
.save v(pmos_on) v(phase) v(ready) v(vdd)

.control
set num_threads=1
tran 4n 363u 0 100n uic
wrdata dnl.dat v(pmos_on) v(phase) v(ready) v(vdd)
.endc

.end
