* iref: two beta-multiplier current references with shared start-up and READY

.subckt iref VDD VSS IX_DAC IH_RAMP IB_CMP IB_CEIL READY

* Each group of equal units is one instance, with m for its current and mult for the kit's
* mismatch, which then scales as one device of the whole area.

* xhp core, I_X = n*U_T*ln(8)/R_X = 40 nA
* L = 14 um because this core's current follows the NMOS drain voltage more than the hp core's.
* Both cores then rise 3.1% from 0.8 to 1.0 V, so I_X/I_H holds.
XMnx1 gate_nx gate_nx VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMnx2 gate_px gate_nx tail_x VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58 mult=8 m=8

* R_X on res_xhigh_po, 8 segments of 0.35 um width
XRx1 tail_x rx1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=27.4
XRx2 rx1 rx2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=27.4
XRx3 rx2 rx3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=27.4
XRx4 rx3 rx4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=27.4
XRx5 rx4 rx5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=27.4
XRx6 rx5 rx6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=27.4
XRx7 rx6 rx7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=27.4
XRx8 rx7 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=27.4

* PMOS mirror, W/L = 1 keeps VSG near 0.56 V at ss and 0 C
XMpx1 gate_nx gate_px VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpx2 gate_px gate_px VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* hp core, I_H = n*U_T*ln(8)/R_H = 100 nA
* current density of the xhp core
XMnh1 gate_nh gate_nh VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12.5 l=10 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMnh2 gate_ph gate_nh tail_h VSS sky130_fd_pr__nfet_01v8_lvt w=12.5 l=10 ad=3.625 as=3.625 pd=25.58 ps=25.58 mult=8 m=8

* R_H, 8 segments of res_high_po and a share of 18% in res_xhigh_po. The share's card
* coefficient (-1.47e-3/K) offsets part of res_high_po's +5.1e-4/K. ngspice drops that
* coefficient, so the drift bench scales the share (XRhx, XRohx) by the card's factor. The
* share is 1.41 um wide for its matching.
XRh1 tail_h rh1 VSS sky130_fd_pr__res_high_po w=0.35 l=66.49
XRh2 rh1 rh2 VSS sky130_fd_pr__res_high_po w=0.35 l=66.49
XRh3 rh2 rh3 VSS sky130_fd_pr__res_high_po w=0.35 l=66.49
XRh4 rh3 rh4 VSS sky130_fd_pr__res_high_po w=0.35 l=66.49
XRh5 rh4 rh5 VSS sky130_fd_pr__res_high_po w=0.35 l=66.49
XRh6 rh5 rh6 VSS sky130_fd_pr__res_high_po w=0.35 l=66.49
XRh7 rh6 rh7 VSS sky130_fd_pr__res_high_po w=0.35 l=66.49
XRh8 rh7 rh8 VSS sky130_fd_pr__res_high_po w=0.35 l=66.49
XRhx1 rh8 rhx1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=40.00
XRhx2 rhx1 VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=40.00

* PMOS mirror
XMph1 gate_nh gate_ph VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMph2 gate_ph gate_ph VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Output sinks for the scale. Each is a replica of its core's K-unit side with its own copy of
* the core resistor, so the copy's error is the units' offset over U_T plus I*R rather than over
* U_T alone. Copying that side, not the diode, also keeps the PMOS mirror's ratio error out of the
* output, where a copy of the diode carried it in full on top of its 1/ln(K) share in the core.
XMox IX_DAC gate_nx tail_ox VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58 mult=8 m=8
XRox1 tail_ox rox1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=26.5
XRox2 rox1 rox2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=26.5
XRox3 rox2 rox3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=26.5
XRox4 rox3 rox4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=26.5
XRox5 rox4 rox5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=26.5
XRox6 rox5 rox6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=26.5
XRox7 rox6 rox7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=26.5
XRox8 rox7 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=26.5
XMoh IH_RAMP gate_nh tail_oh VSS sky130_fd_pr__nfet_01v8_lvt w=12.5 l=10 ad=3.625 as=3.625 pd=25.58 ps=25.58 mult=8 m=8
XRoh1 tail_oh roh1 VSS sky130_fd_pr__res_high_po w=0.35 l=64.36
XRoh2 roh1 roh2 VSS sky130_fd_pr__res_high_po w=0.35 l=64.36
XRoh3 roh2 roh3 VSS sky130_fd_pr__res_high_po w=0.35 l=64.36
XRoh4 roh3 roh4 VSS sky130_fd_pr__res_high_po w=0.35 l=64.36
XRoh5 roh4 roh5 VSS sky130_fd_pr__res_high_po w=0.35 l=64.36
XRoh6 roh5 roh6 VSS sky130_fd_pr__res_high_po w=0.35 l=64.36
XRoh7 roh6 roh7 VSS sky130_fd_pr__res_high_po w=0.35 l=64.36
XRoh8 roh7 roh8 VSS sky130_fd_pr__res_high_po w=0.35 l=64.36
XRohx1 roh8 rohx1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=38.70
XRohx2 rohx1 VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=38.70

* comparator bias, one core unit
XMob IB_CMP gate_nh VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12.5 l=10 ad=3.625 as=3.625 pd=25.58 ps=25.58
* a quarter unit for the ramp ceiling's own bias, so that its switching cannot kick the ramp's
XMoc IB_CEIL gate_nh VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.2 l=10 ad=0.928 as=0.928 pd=6.98 ps=6.98

* start-up
* start is lifted by the supply ramp through Cstart and held by the keeper while READY is low.
* It falls once both cores pull the stack down, and READY then turns the keeper off, so
* nothing flows here after start-up.
XCstart VDD start sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* three long keepers in series, 7 to 70 nA across the corners
XMkeep1 keep1 READY VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkeep2 keep2 READY keep1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkeep3 start READY keep2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* stack on both cores, short L for a high threshold, 60 to 150 nA at the design currents
XMstackx start gate_nx stack VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMstackh stack gate_nh VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Injectors pull the PMOS diodes down. The start-up is held on until the hp core arrives, and
* a 1 um xhp injector drove that core to 20 times its current by then, with a 5 us tail after
* release. At 3 um and more the xhp core is released short of its current at tt and fast.
XMinjx gate_px start VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMinjh gate_ph start VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The ramp mirror's gate on IH_RAMP holds about 5 pF, which the sink alone slewed down from VDD
* for about 30 us, so the first pulse after READY ran long. This injector pulls it below its level
* while start is high, and the diode brings it back within a few us of start falling. At L = 2 um
* and more it also delayed READY at slow (52.3 us against 51.9 us without it, 54.1 us at 8 um).
XMinjr IH_RAMP start VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The DAC's gate on IX_DAC holds about 13 pF of 3.5/20 um units, which the supply ramp lifts
* to VDD and the sink alone slewed down at 10 mV/us at slow, past 80 us. This injector pulls
* it down while start is high. Its length sets where the gate is left when start falls, and the
* settling tail after that is slow (7 to 10 us), so L was set by the first_pulse bench at all
* three corners. At 4 um the first pulse at fast ran 1.2% long, at 4.25 um the one at tt 1.4%
* short, and 4.15 um keeps both within 0.9% (pending, first_pulse_margin).
XMinjd IX_DAC start VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* READY window
* The PMOS side of the window copies the DAC's own bias diode from IX_DAC, so READY also waits
* for the DAC's gate, which settles last on its large units. A copy of 1/20 um sits between
* 0.42 um, with which window_low never rose at slow, and 2 um, with which window_high never
* fell. The injector's overshoot holds window_high up for the first 20 us at slow.
XMlowp window_low IX_DAC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlown window_low gate_nh VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=10 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMhighp window_high IX_DAC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhighn window_high gate_nh VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.3 l=10 ad=0.377 as=0.377 pd=3.18 ps=3.18

* below_high = not window_high
XMbelowp below_high window_high VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbelown below_high window_high VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* settling delay
* settling is held at VDD while start is high, then discharged by a copy of I_H of about 3 nA
* from Csettle, which puts READY 30 to 51 us after the supply starts. The hp core times it because
* it comes up without the xhp core's overshoot, which would shorten the delay just when it is needed.
XMstartp started start VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstartn started start VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsettlep settling started VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsettlen settling gate_nh VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=10 ad=0.189 as=0.189 pd=1.88 ps=1.88
XCsettle VDD settling sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* Skewed, so settling must fall to near the NMOS threshold. That waits out the xhp core's tail
* (6 to 7.5 us more than a balanced inverter at each corner), where a larger Csettle would add
* most at slow, whose delay is already the longest. The 20 um PMOS limits the through current.
XMsettledp settled settling VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsettledn settled settling VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ready_n = not (window_low and below_high and settled)
XMnandp1 ready_n window_low VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMnandp2 ready_n below_high VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMnandp3 ready_n settled VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMnandn1 ready_n window_low nand1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMnandn2 nand1 below_high nand2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMnandn3 nand2 settled VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* READY driver
XMreadyp READY ready_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMreadyn READY ready_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire load estimates
Cw_gate_px gate_px VSS 3f
Cw_gate_nx gate_nx VSS 5f
Cw_gate_ph gate_ph VSS 3f
Cw_gate_nh gate_nh VSS 5f
Cw_tail_x tail_x VSS 2f
Cw_tail_h tail_h VSS 2f
Cw_tail_ox tail_ox VSS 2f
Cw_tail_oh tail_oh VSS 2f
Cw_start start VSS 2f
Cw_settling settling VSS 1f
Cw_window_low window_low VSS 1f
Cw_window_high window_high VSS 1f
Cw_ready READY VSS 5f

.ends iref
