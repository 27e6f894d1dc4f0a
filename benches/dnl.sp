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

* PHASE high for the 15 us NMOS phase between pulses and low for 4.5 us, first fall at 50 us
* once READY is up. The comparator stores its offset in the last microseconds of every PHASE
* high. The low window holds the longest widths of the mismatch runs at the slow corner.
Vphase phase_source 0 pwl(0u 0 10u {vdd} 50u {vdd} 50.005u 0 54.5u 0 54.505u {vdd} 69.5u {vdd}
+ 69.505u 0 74u 0 74.005u {vdd} 89u {vdd} 89.005u 0 93.5u 0 93.505u {vdd} 108.5u {vdd}
+ 108.505u 0 113u 0 113.005u {vdd} 128u {vdd} 128.005u 0 132.5u 0 132.505u {vdd} 147.5u {vdd}
+ 147.505u 0 152u 0 152.005u {vdd} 167u {vdd} 167.005u 0 171.5u 0 171.505u {vdd} 186.5u {vdd}
+ 186.505u 0 191u 0 191.005u {vdd} 206u {vdd} 206.005u 0 210.5u 0 210.505u {vdd} 225.5u {vdd}
+ 225.505u 0 230u 0 230.005u {vdd} 245u {vdd} 245.005u 0 249.5u 0 249.505u {vdd} 264.5u {vdd}
+ 264.505u 0 269u 0 269.005u {vdd} 284u {vdd} 284.005u 0 288.5u 0 288.505u {vdd} 303.5u {vdd}
+ 303.505u 0 308u 0 308.005u {vdd} 323u {vdd} 323.005u 0 327.5u 0 327.505u {vdd} 342.5u {vdd}
+ 342.505u 0 347u 0 347.005u {vdd})
Rphase phase_source phase 1k

* CODE counts up, each step 0.5 us into PHASE high
Vcode0 code0_source 0 pwl(0u 0 55u 0 55.005u {vdd} 74.5u {vdd} 74.505u 0 94u 0 94.005u {vdd}
+ 113.5u {vdd} 113.505u 0 133u 0 133.005u {vdd} 152.5u {vdd} 152.505u 0 172u 0 172.005u {vdd}
+ 191.5u {vdd} 191.505u 0 211u 0 211.005u {vdd} 230.5u {vdd} 230.505u 0 250u 0 250.005u {vdd}
+ 269.5u {vdd} 269.505u 0 289u 0 289.005u {vdd} 308.5u {vdd} 308.505u 0 328u 0 328.005u {vdd})
Vcode1 code1_source 0 pwl(0u 0 74.5u 0 74.505u {vdd} 113.5u {vdd} 113.505u 0 152.5u 0
+ 152.505u {vdd} 191.5u {vdd} 191.505u 0 230.5u 0 230.505u {vdd} 269.5u {vdd} 269.505u 0
+ 308.5u 0 308.505u {vdd})
Vcode2 code2_source 0 pwl(0u 0 113.5u 0 113.505u {vdd} 191.5u {vdd} 191.505u 0 269.5u 0
+ 269.505u {vdd})
Vcode3 code3_source 0 pwl(0u 0 191.5u 0 191.505u {vdd})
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

* Gear integration, since trapezoidal steps ring on the latch nodes. Tight tolerances
* with steps of up to 50 ns and KLU take about 68 s of CPU at tt, against 100 s for
* a fixed 4 ns step. Widths agree within 0.3 ns with reltol=1e-4, and the same
* settings in the trim runs agree within 1 ns with a fixed 2 ns trapezoidal step.
.option method=gear trtol=1 reltol=2e-4 klu
.save v(pmos_on) v(phase) v(ready) v(vdd)

.control
set num_threads=1
tran 4n 347.5u 0 50n uic
wrdata dnl.dat v(pmos_on) v(phase) v(ready) v(vdd)
.endc

.end
