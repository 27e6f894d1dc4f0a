offset: trip error of the comparator after storage, against a ramp at burst bias

* supply from zero, bias from bench sources
Vdd vdd 0 pwl(0 0 1u {vdd})
Ibias_stored ibias_stored 0 100n
Ibias_bare ibias_bare 0 100n

* AZ high for 15 us as PHASE is, from 1 us after the supply ramp, then BURST 30 ns after its
* fall, as RUN is in the timer
Vaz az_src 0 pwl(0 0 2u 0 2.005u {vdd} 17u {vdd} 17.005u 0)
Vburst burst_src 0 pwl(0 0 17.03u 0 17.035u {vdd})
Raz az_src az 1k
Rburst burst_src burst 1k

* threshold through the DAC's output resistance, ramp at 70 mV/us from the BURST rise
Vth th_src 0 0.1
Rth_stored th_src inn_stored 1meg
Rth_bare th_src inn_bare 1meg
Vramp ramp_src 0 pwl(0 0 17.03u 0 21.03u 0.28)
Rramp_stored ramp_src inp_stored 1k
Rramp_bare ramp_src inp_bare 1k

* Storage timers from PMOS copies as the ramp's XMTM is, at the current that starts storage 11.4 us
* into AZ high as in the timer at slow. An ideal source there held ITIMER at 193 V from the
* operating point on, and storage then began 3.5 to 4.9 us into AZ high.
Itimer_ref_stored itimer_ref_stored 0 9.6n
XMtimer_ref_stored itimer_ref_stored itimer_ref_stored vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78 mult=4 m=4
XMtimer_stored itimer_stored itimer_ref_stored vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78 mult=4 m=4
Itimer_ref_bare itimer_ref_bare 0 9.6n
XMtimer_ref_bare itimer_ref_bare itimer_ref_bare vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78 mult=4 m=4
XMtimer_bare itimer_bare itimer_ref_bare vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78 mult=4 m=4

Xstored vdd 0 ibias_stored inp_stored inn_stored burst az out_stored itimer_stored comparator
Xbare vdd 0 ibias_bare inp_bare inn_bare burst az out_bare itimer_bare comparator

* The second copy stores nothing, since a bench source holds its mirror gate at x1, as it was
* before storage was built, without the store's load on x1. Its figure is the offset that the
* storage removes.
Ebare xbare.vs 0 xbare.x1 0 1

* pulse_control input stand-ins
Xload_stored_n load_stored out_stored 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xload_stored_p load_stored out_stored vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xload_bare_n load_bare out_bare 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xload_bare_p load_bare out_bare vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Breakpoints every 2 ns from 17.9 us, where every sample crosses, so that the solver steps
* finely there alone. Steps of 20 ns moved the figure by 0.26 mV, 2 ns by under 0.01 mV.
Vgrid grid 0 pulse(0 1 17.9u 2n 2n 2n 8n)
Rgrid grid 0 1k

.save v(vdd) v(out_stored) v(out_bare) v(inp_stored) v(inn_stored) v(inp_bare) v(inn_bare)
+ v(xstored.store) v(xstored.hold)

.option method=gear
.control
set num_threads=1
tran 1n 19.4u 0 20n
let half = v(vdd)[length(time)-1] / 2
meas tran ramp_stored find v(inp_stored) when v(out_stored)=half rise=1 from=17.03u
meas tran th_stored find v(inn_stored) when v(out_stored)=half rise=1 from=17.03u
meas tran ramp_bare find v(inp_bare) when v(out_bare)=half rise=1 from=17.03u
meas tran th_bare find v(inn_bare) when v(out_bare)=half rise=1 from=17.03u
meas tran store_on when v(xstored.store)=half rise=1
meas tran hold_off when v(xstored.hold)=half fall=1 from=17u
meas tran early_stored max v(out_stored) from=17u to=17.5u
let error_stored = (ramp_stored - th_stored) * 1e3
let error_bare = (ramp_bare - th_bare) * 1e3
let store_start = (store_on - 2.005u) * 1e6
let hold_after = (hold_off - 17u) * 1e9
echo "error_stored_mv = $&error_stored"
echo "error_bare_mv = $&error_bare"
echo "store_start_us = $&store_start"
echo "hold_after_ns = $&hold_after"
echo "out_early_v = $&early_stored"
.endc
.end
