* comparator: folded-cascode two-stage comparator with burst bias and offset storage

.subckt comparator VDD VSS IBIAS INP INN BURST AZ OUT ITIMER

* Bias diode, 100 nA from the reference. Its mismatch scales every current of the stage and with
* them the delay, by 0.1 mV of trip error per mV, so it is 32 um2, and every copy of it has the
* same L = 4 um.
XMP0 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* AZ complement
XMNA azb AZ VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA azb AZ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Storage timer. A copy of the trimmed ramp current from the ramp's mirror charges C_T on
* ITIMER from each AZ rise, and the burst starts when ITIMER passes the built-in offset of an
* unbalanced PMOS pair, about 0.1 V. The trim holds C_R over the ramp current constant, and
* C_T is a MIM capacitor as C_R is, so the trip time no longer follows C times R. 19.3 um square,
* with XMTA's gate, sets the trip to 9.5 us at tt and 11.4 us at slow on a trimmed die.
XCT ITIMER VSS sky130_fd_pr__cap_mim_m3_1 w=19.3 l=19.3
* L = 1 um keeps the off leakage far below the charging current at the fast corner
XMTR ITIMER azb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Pair on 5 nA. XMTA is eight units of XMTB, so the currents balance with ITIMER above XMTB's
* gate on VSS. XMTA's gate is part of the timer's capacitance.
XMTQ tq IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTA ta ITIMER tq VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMTB tm VSS tq VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTM tm tm VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTK ta tm VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ta swings only up to the pair's source, so a common-source stage on a 5 nA load makes the
* logic level
XMTL tdet IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTC tdet ta VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* AZ low clears the detector at once. Left to the pair, ta rose on the 5 nA tail and tdet
* came down over microseconds, 3.3 us into PHASE low at slow, and a long solver step across
* that slow edge flipped pulse_control's latch into a second pulse.
XMTZ tdet azb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTDN tdb tdet VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTDP tdb tdet VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTBN td tdb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTBP td tdb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* store = AZ and td, so storage ends at the AZ fall itself
XMSN1 storeb AZ sn1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN2 sn1 td VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP1 storeb AZ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP2 storeb td VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSTN store storeb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSTP store storeb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ramp side of the input switch closes one gate after the threshold side opens
XMRDN rdel storeb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRDP rdel storeb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRSN rsel rdel VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRSP rsel rdel VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hold, store stretched by the RC of pulse_control's break-before-make with twice its capacitor,
* so that it outlasts the 11 to 46 ns from the AZ fall to BURST at the same corner.
XMHP late storeb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHN lres storeb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRH late lres VSS sky130_fd_pr__res_high_po w=0.35 l=165
XCH late VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XMLN lateb late VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLP lateb late VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN hold lateb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP hold lateb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* burst enable, burstb = NOR(BURST, hold), so the bias of the storage carries into RUN
XMNB1 burstb BURST VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB2 burstb hold VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB1 nb1 BURST VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB2 burstb hold nb1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tail, 25 nA idle and 1.5 uA more in the burst
* Each burst source has its own drain switch, so that no branch can feed another through a shared rail.
XMTS tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBtail burst_tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=4 ad=34.8 as=34.8 pd=240.58 ps=240.58
XSBtail tail burstb burst_tail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Input switch. During storage the pair's INP gate sits on INN, the decision's common mode,
* while the ramp is held at 0 by its reset. L = 0.5 um for less leakage between the threshold
* and the ramp while a switch is off.
XSIT g1 store INN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSIR g1 rsel INP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Threshold load. VTH has only about 0.1 pF of its own behind R_L's 0.89 MOhm, and the start
* of storage (XM1's gate moved onto VTH) and the burst's tail step 90 ns later kicked it by
* several mV, which the solver once took to a false solution at 1.8 V (failure note "VTH kicked
* at the start of storage"). 1 pF cuts the kick tenfold and settles VTH within about 1 us.
XCTH INN VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* input pair, wide for a low source-gate drop at the slow corner
XM1 d1 g1 tail VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2 d2 INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* sink bias
XMNS vbn IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBsink burst_sink IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
XSBsink vbn burstb burst_sink VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBD vbn vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Sinks at three times the bias diode, so each carries 5/4 of the tail. The fold's branch
* currents are the sinks' excess over half the tail, and the stored mirror's gain is their ratio,
* so their spread sets the spread of the delay. At 3/4 of the tail the trip error had 0.46 mV
* sigma at the slow corner against 0.24 mV now.
XM3 d1 vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM4 d2 vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Store switch and store. The store lies between x1 and XM8's gate, so that XM8 follows x1 as
* a mirror during the decision and carries the stored correction on top. It is 1 pF, about 40 times
* XM8's gate, so that the mirror keeps about 97% of its gain and the switch's charge moves it little.
* A transmission gate, because x2 sits mid-rail during storage. L = 0.5 um for less leakage
* from the store while x2 is low before the crossing.
XSSN x2 store vs VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSSP x2 storeb vs VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCS vs x1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* cascode bias, a narrow diode that sets the sink drains
XMCS vcas IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBcascode burst_cascode IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
XSBcascode vcas burstb burst_cascode VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC vcas vcas VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Folded cascodes and mirror load. While the store switch is closed XM8 is a diode like XM7,
* so x2 settles where the currents of both halves balance.
XM5 x1 vcas d1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 x2 vcas d2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7 x1 x1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 x2 vs VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage, current limited so that it draws little between pulses, load at 3/8 of the diode
XMLS s2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMBstage2 burst_stage2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=4 ad=26.1 as=26.1 pd=180.58 ps=180.58
XSBstage2 s2 burstb burst_stage2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO o2 g2 s2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOL o2 vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Second-stage storage. Without it the level where XMO trips lay 14 to 56 mV above the level
* where x2 balances over mismatch samples at the slow corner, and x2 needed that much more swing
* in the decision. During storage XMO is a diode on its load, and the coupling capacitor keeps
* the difference, so that after storage XMO trips where x2 balances. 200 fF is about 40 times
* XMO's gate.
XCC x2 g2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* o2 sits at VDD before the crossing, where an off PMOS of L = 0.5 um charged g2 by 2.5 mV/us
* at the fast corner and tripped the comparator early at 35 mV/us. The PMOS is 4 um long, and
* still needed, since at the fast corner g2 sits too high for the NMOS alone to settle it.
XSON o2 store g2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSOP o2 storeb g2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* o2 held high from the end of storage until hold falls, so that OUT is low at every AZ fall
* until x2 has left the balance of the storage. OUT stays high after a pulse until the first
* stage recovers at idle bias or AZ rises, so STOP resets pulse_control for far longer than the
* few ns of a self-timed loop through BURST.
XMHA ohb hold nh1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHB nh1 storeb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHC ohb hold VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHD ohb storeb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOH o2 ohb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output, OUT = NOR(o2, store), low while o2 sits mid-rail in storage
XMNO OUT o2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNOS OUT store VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPOS nout store VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPO OUT o2 nout VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire load estimates
Cw_x2 x2 VSS 5f
Cw_out OUT VSS 5f
Cw_inp INP VSS 5f
Cw_inn INN VSS 5f
Cw_g1 g1 VSS 3f
Cw_vs vs VSS 3f
Cw_g2 g2 VSS 2f

.ends comparator
