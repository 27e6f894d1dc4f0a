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

* PHASE on a 5 us period, low for 3.5 us, first fall at 50 us once READY is up
Vphase phase_source 0 pwl(0 0 10u {vdd} 50u {vdd} 50.005u 0 53.5u 0 53.505u {vdd}
+ 55u {vdd} 55.005u 0 58.5u 0 58.505u {vdd} 60u {vdd} 60.005u 0
+ 63.5u 0 63.505u {vdd} 65u {vdd} 65.005u 0 68.5u 0 68.505u {vdd}
+ 70u {vdd} 70.005u 0 73.5u 0 73.505u {vdd} 75u {vdd} 75.005u 0
+ 78.5u 0 78.505u {vdd} 80u {vdd} 80.005u 0 83.5u 0 83.505u {vdd}
+ 85u {vdd} 85.005u 0 88.5u 0 88.505u {vdd} 90u {vdd} 90.005u 0
+ 93.5u 0 93.505u {vdd} 95u {vdd} 95.005u 0 98.5u 0 98.505u {vdd}
+ 100u {vdd} 100.005u 0 103.5u 0 103.505u {vdd} 105u {vdd} 105.005u 0
+ 108.5u 0 108.505u {vdd} 110u {vdd} 110.005u 0 113.5u 0 113.505u {vdd}
+ 115u {vdd} 115.005u 0 118.5u 0 118.505u {vdd} 120u {vdd} 120.005u 0
+ 123.5u 0 123.505u {vdd} 125u {vdd} 125.005u 0 128.5u 0 128.505u {vdd})
Rphase phase_source phase 1k

* CODE counts up, each step 0.5 us into PHASE high
Vcode0 code0_source 0 pwl(0 0 54u 0 54.005u {vdd} 59u {vdd} 59.005u 0 64u 0 64.005u {vdd} 69u {vdd}
+ 69.005u 0 74u 0 74.005u {vdd} 79u {vdd} 79.005u 0 84u 0 84.005u {vdd} 89u {vdd}
+ 89.005u 0 94u 0 94.005u {vdd} 99u {vdd} 99.005u 0 104u 0 104.005u {vdd} 109u {vdd}
+ 109.005u 0 114u 0 114.005u {vdd} 119u {vdd} 119.005u 0 124u 0 124.005u {vdd})
Vcode1 code1_source 0 pwl(0 0 59u 0 59.005u {vdd} 69u {vdd} 69.005u 0 79u 0 79.005u {vdd} 89u {vdd}
+ 89.005u 0 99u 0 99.005u {vdd} 109u {vdd} 109.005u 0 119u 0 119.005u {vdd})
Vcode2 code2_source 0 pwl(0 0 69u 0 69.005u {vdd} 89u {vdd} 89.005u 0 109u 0 109.005u {vdd})
Vcode3 code3_source 0 pwl(0 0 89u 0 89.005u {vdd})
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
* with steps of up to 50 ns and KLU take about 65 s of CPU at tt, against 100 s for
* a fixed 4 ns step, and move no width by more than 0.3 ns.
.option method=gear trtol=1 reltol=2e-4 klu
.save v(pmos_on) v(phase) v(ready) v(vdd)

.control
set num_threads=1
tran 4n 129.5u 0 50n uic
wrdata dnl.dat v(pmos_on) v(phase) v(ready) v(vdd)
.endc

.end
