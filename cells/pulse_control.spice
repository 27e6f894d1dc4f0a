* pulse_control: PHASE-fall set, STOP/CEIL/PHASE reset, break-before-make, PMOS_ON buffer

.subckt pulse_control VDD VSS PHASE READY STOP CEIL RUN PMOS_ON

* Break-before-make. The set edge itself is delayed, so RUN, the ramp and
* PMOS_ON all start together and the delay drops out of the pulse width.
* An RC of res_high_po and MIM keeps PHASE to PMOS_ON within 11 to 47 ns over
* the corners with a PHASE fall of a few ns, where a starved PMOS spread it from
* 32 to 205 ns. A slower PHASE fall lengthens it. PHASE high empties the
* capacitor at once.
xbbm_p charge PHASE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbbm_r charge slow VSS sky130_fd_pr__res_high_po w=0.35 l=165
xbbm_c slow VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xbbm_n slow PHASE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* square up the slow edge, first stage skewed to trip low
xsq1_p slow_b slow VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsq1_n slow_b slow VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsq2_p enable slow_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsq2_n enable slow_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Set pulse of 16 to 120 ns. A pulse of a few ns was stepped over by the
* solver at a 5 ns largest step. The long PMOS only slows pw2 rising.
xpw1_p pw1 enable VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpw1_n pw1 enable VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpw2_p pw2 pw1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpw2_n pw2 pw1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpw3_p late_b pw2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpw3_n late_b pw2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* set_b = NAND(READY, enable, late_b)
xsn_p1 set_b READY VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn_p2 set_b enable VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn_p3 set_b late_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn_n1 set_b READY sn1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn_n2 sn1 enable sn2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn_n3 sn2 late_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Pulse end. Once RUN falls the ramp empties and STOP or CEIL can drop
* within a few ns, and a reset that short once left the latch half flipped,
* so it fell back into a second pulse. reset_b now also follows a copy of
* the end delayed by four slow inverters, which holds it 4 to 7 ns longer.
* The edges stay sharp, because a slow RC edge here made the solver flip the
* latch at large steps.
xeb_p1 eb1 STOP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeb_p2 end_b CEIL eb1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeb_n1 end_b STOP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeb_n2 end_b CEIL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xed1_p ed1 end_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xed1_n ed1 end_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xed2_p ed2 ed1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xed2_n ed2 ed1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xed3_p ed3 ed2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xed3_n ed3 ed2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xed4_p end_late ed3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xed4_n end_late ed3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xen_p end end_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_n end end_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reset_b = NOR(PHASE, end, NOT end_late)
xel_p end_late_b end_late VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xel_n end_late_b end_late VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrn_p1 rn1 PHASE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrn_p2 rn2 end rn1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrn_p3 reset_b end_late_b rn2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrn_n1 reset_b PHASE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrn_n2 reset_b end VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrn_n3 reset_b end_late_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* RS latch. READY low also holds it reset, so a power-up state cannot start a pulse.
* set_q = NAND(set_b, hold_b)
xq_p1 set_q set_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq_p2 set_q hold_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq_n1 set_q set_b q1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xq_n2 q1 hold_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* hold_b = NAND(reset_b, READY, set_q)
xh_p1 hold_b reset_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh_p2 hold_b READY VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh_p3 hold_b set_q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh_n1 hold_b reset_b h1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xh_n2 h1 READY h2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xh_n3 h2 set_q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* RUN buffer, drives the ramp switches and the comparator burst
xrb_p run_b set_q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb_n run_b set_q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr_p RUN run_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xr_n RUN run_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* on_n = NOR(run_b, PHASE), so PHASE high forces PMOS_ON low directly
xon_p1 on1 PHASE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon_p2 on_n run_b on1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon_n1 on_n PHASE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xon_n2 on_n run_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PMOS_ON buffer, fanout about 4 a stage into 50 fF
xob_p on_b on_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xob_n on_b on_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo_p PMOS_ON on_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xo_n PMOS_ON on_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=7.74 ps=7.74

* wire load estimates
Cw_phase PHASE VSS 3f
Cw_stop STOP VSS 2f
Cw_reset reset_b VSS 1f
Cw_run RUN VSS 5f
Cw_pmos_on PMOS_ON VSS 5f

.ends pulse_control
