offset: trip error of the comparator after storage, against a ramp at burst bias

* supply from zero, bias from bench sources
Vdd vdd 0 pwl(0 0 1u {vdd})
Ibias_stored ibias_stored 0 100n
Ibias_bare ibias_bare 0 100n

* AZ high for 15 us as PHASE is, then BURST 30 ns after its fall, as RUN is in the timer
Vaz az_src 0 pwl(0 0 1u {vdd} 16u {vdd} 16.005u 0)
Vburst burst_src 0 pwl(0 0 16.03u 0 16.035u {vdd})
Raz az_src az 1k
Rburst burst_src burst 1k

* threshold through the DAC's output resistance, ramp at 70 mV/us from the BURST rise
Vth th_src 0 0.1
Rth_stored th_src inn_stored 1meg
Rth_bare th_src inn_bare 1meg
Vramp ramp_src 0 pwl(0 0 16.03u 0 20.03u 0.28)
Rramp_stored ramp_src inp_stored 1k
Rramp_bare ramp_src inp_bare 1k

* the ramp's copies for the storage timers, as at tt
Itimer_stored vdd itimer_stored 9.6n
Itimer_bare vdd itimer_bare 9.6n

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

* Breakpoints every 2 ns from 16.9 us, where every sample crosses, so that the solver steps
* finely there alone. Steps of 20 ns moved the figure by 0.26 mV, 2 ns by under 0.01 mV.
Vgrid grid 0 pulse(0 1 16.9u 2n 2n 2n 8n)
Rgrid grid 0 1k

.save v(vdd) v(out_stored) v(out_bare) v(inp_stored) v(inn_stored) v(inp_bare) v(inn_bare)
+ v(xstored.store) v(xstored.hold)

.option method=gear
.control
set num_threads=1
tran 1n 18.4u 0 20n
let half = v(vdd)[length(time)-1] / 2
meas tran ramp_stored find v(inp_stored) when v(out_stored)=half rise=1 from=16.03u
meas tran th_stored find v(inn_stored) when v(out_stored)=half rise=1 from=16.03u
meas tran ramp_bare find v(inp_bare) when v(out_bare)=half rise=1 from=16.03u
meas tran th_bare find v(inn_bare) when v(out_bare)=half rise=1 from=16.03u
meas tran store_on when v(xstored.store)=half rise=1
meas tran hold_off when v(xstored.hold)=half fall=1 from=16u
meas tran early_stored max v(out_stored) from=16u to=16.5u
let error_stored = (ramp_stored - th_stored) * 1e3
let error_bare = (ramp_bare - th_bare) * 1e3
let store_start = (store_on - 1u) * 1e6
let hold_after = (hold_off - 16u) * 1e9
echo "error_stored_mv = $&error_stored"
echo "error_bare_mv = $&error_bare"
echo "store_start_us = $&store_start"
echo "hold_after_ns = $&hold_after"
echo "out_early_v = $&early_stored"
.endc
.end
