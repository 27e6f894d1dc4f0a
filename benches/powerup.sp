powerup: the timer from VDD = 0 with PHASE running from the start

.include $ROOT/cells/zcs_timer.spice

* supply ramp through a small source resistance
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10

* converter side: VOUT held, VSW held near 0
vvout vout_source 0 {vout}
rvout vout_source vout 1
vvsw vsw_source 0 0
rvsw vsw_source vsw 100

* PHASE, 25 kHz and high for 15 us, through 1k into a kit buffer on the ramped supply
vphase phase_source 0 pulse(0 {vdd} 0 5n 5n 15u 40u)
rphase phase_source phase_in 1k
XPphase1 phase_b phase_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNphase1 phase_b phase_in 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPphase2 phase phase_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
XNphase2 phase phase_b 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Early PHASE lows. While VDD is under 0.5 V the buffer above is too weak to pull PHASE
* down in time, so a kit NMOS pulls it low from 2.6 to 3.2, 3.8 to 5.0 and 5.3 to 5.9 us.
* These falls come while READY still follows the start-up (VDD near 0.2 to 0.45 V at the
* three corners), and none may start a pulse.
vpull pull_gate 0 pwl(0 0 2.6u 0 2.605u {vout} 3.2u {vout} 3.205u 0 3.8u 0 3.805u {vout}
+ 5u {vout} 5.005u 0 5.3u 0 5.305u {vout} 5.9u {vout} 5.905u 0)
XNpull phase pull_gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CODE 8 and TRIM 7 through 10k
rcode0 code0 0 10k
rcode1 code1 0 10k
rcode2 code2 0 10k
rcode3 code3 vdd 10k
rtrim0 trim0 vdd 10k
rtrim1 trim1 vdd 10k
rtrim2 trim2 vdd 10k
rtrim3 trim3 0 10k

* power PMOS gate from PMOS_ON through a kit inverter on VOUT
XPgate pgate pmos_on vout vout sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNgate pgate pmos_on 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cpgate pgate 0 50f

* timer and its output loads
xtimer vdd 0 vout vsw pgate phase code0 code1 code2 code3 trim0 trim1 trim2 trim3 pmos_on early ready zcs_timer
Cearly early 0 5f
Cready ready 0 5f

* Gear integration against trapezoidal ringing on the bias nodes. trtol=1, since with the
* default the few-ns set pulse inside pulse_control is stepped over and no pulse starts.
.option method=gear trtol=1
.save v(phase) v(pmos_on) v(ready) v(vdd)

.control
set num_threads=1
tran 10n 110u uic
wrdata powerup.dat v(phase) v(pmos_on) v(ready) v(vdd)
.endc

.end
