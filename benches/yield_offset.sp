yield_offset: comparator copies, each storing its offset and then tripping on a ramp at burst bias

* supply from zero, and a bias source for each copy
Vdd vdd 0 pwl(0 0 1u {vdd})

* AZ high for 15 us as PHASE is, from 1 us after the supply ramp, then BURST 30 ns after its
* fall, as RUN is in the timer
Vaz az_src 0 pwl(0 0 2u 0 2.005u {vdd} 17u {vdd} 17.005u 0)
Vburst burst_src 0 pwl(0 0 17.03u 0 17.035u {vdd})
Raz az_src az 1k
Rburst burst_src burst 1k

* threshold through the DAC's output resistance, ramp at 70 mV/us from the BURST rise
Vth th_src 0 0.1
Vramp ramp_src 0 pwl(0 0 17.03u 0 21.03u 0.28)

* copies with PMOS copies of the ramp's timer current as in the offset bench, and pulse_control's
* input as load
Ibias0 bias0 0 100n
Rth0 th_src inn0 1meg
Rramp0 ramp_src inp0 1k
Itimer_ref0 timer_ref0 0 9.6n
XMtimer_ref0 timer_ref0 timer_ref0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78 mult=4 m=4
XMtimer0 timer0 timer_ref0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78 mult=4 m=4
Xcmp0 vdd 0 bias0 inp0 inn0 burst az out0 timer0 comparator
Xload_n0 load0 out0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xload_p0 load0 out0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
Ibias1 bias1 0 100n
Rth1 th_src inn1 1meg
Rramp1 ramp_src inp1 1k
Itimer_ref1 timer_ref1 0 9.6n
XMtimer_ref1 timer_ref1 timer_ref1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78 mult=4 m=4
XMtimer1 timer1 timer_ref1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78 mult=4 m=4
Xcmp1 vdd 0 bias1 inp1 inn1 burst az out1 timer1 comparator
Xload_n1 load1 out1 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xload_p1 load1 out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
Ibias2 bias2 0 100n
Rth2 th_src inn2 1meg
Rramp2 ramp_src inp2 1k
Itimer_ref2 timer_ref2 0 9.6n
XMtimer_ref2 timer_ref2 timer_ref2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78 mult=4 m=4
XMtimer2 timer2 timer_ref2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78 mult=4 m=4
Xcmp2 vdd 0 bias2 inp2 inn2 burst az out2 timer2 comparator
Xload_n2 load2 out2 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xload_p2 load2 out2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
Ibias3 bias3 0 100n
Rth3 th_src inn3 1meg
Rramp3 ramp_src inp3 1k
Itimer_ref3 timer_ref3 0 9.6n
XMtimer_ref3 timer_ref3 timer_ref3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78 mult=4 m=4
XMtimer3 timer3 timer_ref3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78 mult=4 m=4
Xcmp3 vdd 0 bias3 inp3 inn3 burst az out3 timer3 comparator
Xload_n3 load3 out3 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xload_p3 load3 out3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
Ibias4 bias4 0 100n
Rth4 th_src inn4 1meg
Rramp4 ramp_src inp4 1k
Itimer_ref4 timer_ref4 0 9.6n
XMtimer_ref4 timer_ref4 timer_ref4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78 mult=4 m=4
XMtimer4 timer4 timer_ref4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78 mult=4 m=4
Xcmp4 vdd 0 bias4 inp4 inn4 burst az out4 timer4 comparator
Xload_n4 load4 out4 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xload_p4 load4 out4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
Ibias5 bias5 0 100n
Rth5 th_src inn5 1meg
Rramp5 ramp_src inp5 1k
Itimer_ref5 timer_ref5 0 9.6n
XMtimer_ref5 timer_ref5 timer_ref5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78 mult=4 m=4
XMtimer5 timer5 timer_ref5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78 mult=4 m=4
Xcmp5 vdd 0 bias5 inp5 inn5 burst az out5 timer5 comparator
Xload_n5 load5 out5 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xload_p5 load5 out5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
Ibias6 bias6 0 100n
Rth6 th_src inn6 1meg
Rramp6 ramp_src inp6 1k
Itimer_ref6 timer_ref6 0 9.6n
XMtimer_ref6 timer_ref6 timer_ref6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78 mult=4 m=4
XMtimer6 timer6 timer_ref6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78 mult=4 m=4
Xcmp6 vdd 0 bias6 inp6 inn6 burst az out6 timer6 comparator
Xload_n6 load6 out6 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xload_p6 load6 out6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
Ibias7 bias7 0 100n
Rth7 th_src inn7 1meg
Rramp7 ramp_src inp7 1k
Itimer_ref7 timer_ref7 0 9.6n
XMtimer_ref7 timer_ref7 timer_ref7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78 mult=4 m=4
XMtimer7 timer7 timer_ref7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78 mult=4 m=4
Xcmp7 vdd 0 bias7 inp7 inn7 burst az out7 timer7 comparator
Xload_n7 load7 out7 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xload_p7 load7 out7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* breakpoints every 2 ns from 17.9 us, where every copy crosses, as in the offset bench
Vgrid grid 0 pulse(0 1 17.9u 2n 2n 2n 8n)
Rgrid grid 0 1k

.save v(vdd) v(out0) v(inp0) v(inn0) v(out1) v(inp1) v(inn1) v(out2) v(inp2) v(inn2) v(out3) v(inp3) v(inn3) v(out4) v(inp4) v(inn4) v(out5) v(inp5) v(inn5) v(out6) v(inp6) v(inn6) v(out7) v(inp7) v(inn7)

.option method=gear
.control
set num_threads=1
tran 1n 19.4u 0 20n
let half = v(vdd)[length(time)-1] / 2
meas tran ramp0 find v(inp0) when v(out0)=half rise=1 from=17.03u
meas tran threshold0 find v(inn0) when v(out0)=half rise=1 from=17.03u
let error0 = (ramp0 - threshold0) * 1e3
echo "error_mv_0 = $&error0"
meas tran ramp1 find v(inp1) when v(out1)=half rise=1 from=17.03u
meas tran threshold1 find v(inn1) when v(out1)=half rise=1 from=17.03u
let error1 = (ramp1 - threshold1) * 1e3
echo "error_mv_1 = $&error1"
meas tran ramp2 find v(inp2) when v(out2)=half rise=1 from=17.03u
meas tran threshold2 find v(inn2) when v(out2)=half rise=1 from=17.03u
let error2 = (ramp2 - threshold2) * 1e3
echo "error_mv_2 = $&error2"
meas tran ramp3 find v(inp3) when v(out3)=half rise=1 from=17.03u
meas tran threshold3 find v(inn3) when v(out3)=half rise=1 from=17.03u
let error3 = (ramp3 - threshold3) * 1e3
echo "error_mv_3 = $&error3"
meas tran ramp4 find v(inp4) when v(out4)=half rise=1 from=17.03u
meas tran threshold4 find v(inn4) when v(out4)=half rise=1 from=17.03u
let error4 = (ramp4 - threshold4) * 1e3
echo "error_mv_4 = $&error4"
meas tran ramp5 find v(inp5) when v(out5)=half rise=1 from=17.03u
meas tran threshold5 find v(inn5) when v(out5)=half rise=1 from=17.03u
let error5 = (ramp5 - threshold5) * 1e3
echo "error_mv_5 = $&error5"
meas tran ramp6 find v(inp6) when v(out6)=half rise=1 from=17.03u
meas tran threshold6 find v(inn6) when v(out6)=half rise=1 from=17.03u
let error6 = (ramp6 - threshold6) * 1e3
echo "error_mv_6 = $&error6"
meas tran ramp7 find v(inp7) when v(out7)=half rise=1 from=17.03u
meas tran threshold7 find v(inn7) when v(out7)=half rise=1 from=17.03u
let error7 = (ramp7 - threshold7) * 1e3
echo "error_mv_7 = $&error7"
.endc
.end
