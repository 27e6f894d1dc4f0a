* comparator: folded-cascode two-stage comparator with burst bias

.subckt comparator VDD VSS IBIAS INP INN BURST AZ OUT

* burst enable
XMNB burstb BURST VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB burstb BURST VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bias diode, 100 nA from the reference
XMP0 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58


* tail, 25 nA idle and 1.5 uA more in the burst
* Each burst source has its own drain switch, so that no branch can feed another through a shared rail.
XMTS tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBtail burst_tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
XSBtail tail burstb burst_tail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, wide for a low source-gate drop at the slow corner
XM1 d1 INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2 d2 INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* sink bias
XMNS vbn IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBsink burst_sink IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XSBsink vbn burstb burst_sink VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBD vbn vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sinks at three times the bias diode, so each carries 3/4 of the tail
XM3 d1 vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4 d2 vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cascode bias, a narrow diode that sets the sink drains
XMCS vcas IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBcascode burst_cascode IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XSBcascode vcas burstb burst_cascode VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC vcas vcas VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* folded cascodes and mirror load
* x2 is held at VSS while AZ is high, so that the burst starts from a collapsed first stage.
* At ss, 0 C and 0.8 V the idle x2 settles near 0.25 V, close to the second stage's trip point
* once the burst raises its load, and mismatch then tripped the comparator at burst turn-on.
XMXR x2 AZ VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5 x1 vcas d1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 x2 vcas d2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7 x1 x1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 x2 x1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage, current limited so that it draws little between pulses
XMLS s2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMBstage2 burst_stage2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=45 l=2 ad=13.05 as=13.05 pd=90.58 ps=90.58
XSBstage2 s2 burstb burst_stage2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO o2 x2 s2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOL o2 vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* o2 held high while AZ (PHASE) is high, so that OUT is low at every PHASE fall. OUT stays
* high after a pulse until the first stage recovers at idle bias or PHASE rises, so STOP
* resets pulse_control for far longer than the few ns of a self-timed loop through BURST.
XMNA azb AZ VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA azb AZ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMOH o2 azb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output
XMNO OUT o2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPO OUT o2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load estimates
Cw_x2 x2 VSS 5f
Cw_out OUT VSS 5f
Cw_inp INP VSS 5f
Cw_inn INN VSS 5f

.ends comparator
