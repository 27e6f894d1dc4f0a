comparator delay against ramp slope and threshold

* supply from zero, bias from a bench source
Vdd vdd 0 pwl(0 0 1u {vdd})
Ibias ibias 0 100n

* AZ high for 15 us as PHASE is, from 1 us after the supply ramp, so that the comparator stores
* its offset, then BURST and the ramps start together 30 ns after the AZ fall, as RUN does in the timer
Vaz az_src 0 pwl(0 0 2u 0 2.005u {vdd} 17u {vdd} 17.005u 0)
Vburst burst_src 0 pwl(0 0 17.03u 0 17.035u {vdd})

.subckt cmp_case VDD IBIAS BURST_SRC AZ_SRC OUT vth=0.1 slope=70e3
Vth th_src 0 {vth}
Rth th_src inn 100k
Vramp ramp_src 0 pwl(0 0 17.03u 0 {17.03u + 0.4/slope} 0.4)
Rramp ramp_src inp 1k
Rburst BURST_SRC burst 1k
Raz AZ_SRC az 1k
* the ramp's copy for the storage timer, a PMOS copy as XMTM is, trimmed die at slow
Itimer_ref timer_ref 0 9.6n
XMtimer_ref timer_ref timer_ref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78 mult=4 m=4
XMtimer itimer timer_ref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78 mult=4 m=4
Xcmp VDD 0 IBIAS inp inn burst az OUT itimer comparator
* pulse_control input stand-in
Xload_n load OUT 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xload_p load OUT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends cmp_case

* one copy each, with its own bias source
Ib35 ib35 0 100n
Ib70 ib70 0 100n
Ib140 ib140 0 100n
Iblow iblow 0 100n
Ibhigh ibhigh 0 100n
X35 vdd ib35 burst_src az_src out35 cmp_case vth=0.1 slope=35e3
X70 vdd ib70 burst_src az_src out70 cmp_case vth=0.1 slope=70e3
X140 vdd ib140 burst_src az_src out140 cmp_case vth=0.1 slope=140e3
Xlow vdd iblow burst_src az_src outlow cmp_case vth=0.03 slope=70e3
Xhigh vdd ibhigh burst_src az_src outhigh cmp_case vth=0.2 slope=70e3

* alone, for its supply current
Vdd1 vdd1 0 pwl(0 0 1u {vdd})
X1 vdd1 ibias burst_src az_src out1 cmp_case vth=0.1 slope=70e3

.save v(out35) v(out70) v(out140) v(outlow) v(outhigh) v(vdd1) i(vdd1)

.control
set num_threads=1
tran 2n 21u
let half = v(vdd1)[length(time)-1] / 2
meas tran t35 when v(out35)=half rise=1 from=17.03u
meas tran t70 when v(out70)=half rise=1 from=17.03u
meas tran t140 when v(out140)=half rise=1 from=17.03u
meas tran tlow when v(outlow)=half rise=1 from=17.03u
meas tran thigh when v(outhigh)=half rise=1 from=17.03u
meas tran early max v(outlow) from=17u to=17.3u
meas tran iidle avg i(vdd1) from=3u to=6u
meas tran iburst avg i(vdd1) from=18u to=18.4u
let td35 = (t35 - 17.03u - 0.1/35e3) * 1e9
let td70 = (t70 - 17.03u - 0.1/70e3) * 1e9
let td140 = (t140 - 17.03u - 0.1/140e3) * 1e9
let tdlow = (tlow - 17.03u - 0.03/70e3) * 1e9
let tdhigh = (thigh - 17.03u - 0.2/70e3) * 1e9
let idle = -(iidle * 1e6) - 0.1
let active = -(iburst * 1e6) - 0.1
echo "td_ns_35 = $&td35"
echo "td_ns_70 = $&td70"
echo "td_ns_140 = $&td140"
echo "td_ns_low = $&tdlow"
echo "td_ns_high = $&tdhigh"
echo "out_early_v = $&early"
echo "idle_ua = $&idle"
echo "burst_ua = $&active"
.endc
.end
