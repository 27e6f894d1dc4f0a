* ramp: trimmed charging mirror, ramp capacitor and ceiling detector

.subckt ramp VDD VSS IBIAS TRIM0 TRIM1 TRIM2 TRIM3 RUN RAMP CEIL ICEIL ITIMER

* control complements
XMNT0 trimb0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT0 trimb0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNT1 trimb1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT1 trimb1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNT2 trimb2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT2 trimb2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNT3 trimb3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT3 trimb3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNR runb RUN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR runb RUN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Each group of equal units is one instance, with m for its current and mult for the kit's
* mismatch, which then scales as one device of the whole area. That is 86 devices fewer in
* every testbench, about 18% of a width run's CPU.

* Low-voltage cascode. The input current drops about 0.1 V across R_C on its way to the
* sink on IBIAS, which puts both cascode gates that far below the units' gate (mirror). Input
* and output units then sit at the same drain voltage, about 0.1 V below VDD, whatever the
* supply and the ramp, where the output drains alone followed VDD and the gain rose 1.6% from
* 0.8 to 1.0 V at tt. The cascodes are wide for a low source-gate drop, so the units keep
* that 0.1 V of drain voltage.
XRC1 mirror rc1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.7
XRC2 rc1 rc2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.7
XRC3 rc2 rc3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.7
XRC4 rc3 IBIAS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.7
* R_C would hold the start-up injector on IBIAS off the mirror's 5 pF gate, so this NMOS
* diode clamps the drop across it to about a threshold while the gate slews down. At 0.1 V it
* is off.
XMCLAMP mirror mirror IBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIC mirror IBIAS xin VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMOC iout IBIAS xout VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Fixed input side, 40 units in weak inversion at about 2 nA each. Units of 2/8 um rather
* than 1/4 um halve their mismatch.
XMI xin mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=40 m=40

* fixed output side, 45 units of W = 2.6 um, which sets k = 1.27 with the narrow-width effect
XMO xout mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78 mult=45 m=45

* trim cells: one input unit and one output unit each, only one of them connected
* Both sides switch at the cascodes' sources, about 0.1 V below VDD, where only a PMOS
* conducts. L = 4 um, because a short switch leaks a whole unit current at the fast corner.
XMTI0_0 ti0_0 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTI0_0 xin trimb0 ti0_0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTO0_0 to0_0 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78
XSTO0_0 xout TRIM0 to0_0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTI1_0 ti1_0 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTI1_0 xin trimb1 ti1_0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTO1_0 to1_0 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78
XSTO1_0 xout TRIM1 to1_0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTI1_1 ti1_1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTI1_1 xin trimb1 ti1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTO1_1 to1_1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78
XSTO1_1 xout TRIM1 to1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTI2_0 ti2_0 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTI2_0 xin trimb2 ti2_0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTO2_0 to2_0 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78
XSTO2_0 xout TRIM2 to2_0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTI2_1 ti2_1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTI2_1 xin trimb2 ti2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTO2_1 to2_1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78
XSTO2_1 xout TRIM2 to2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTI2_2 ti2_2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTI2_2 xin trimb2 ti2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTO2_2 to2_2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78
XSTO2_2 xout TRIM2 to2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTI2_3 ti2_3 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTI2_3 xin trimb2 ti2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTO2_3 to2_3 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78
XSTO2_3 xout TRIM2 to2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTI3_0 ti3_0 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTI3_0 xin trimb3 ti3_0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTO3_0 to3_0 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78
XSTO3_0 xout TRIM3 to3_0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTI3_1 ti3_1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTI3_1 xin trimb3 ti3_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTO3_1 to3_1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78
XSTO3_1 xout TRIM3 to3_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTI3_2 ti3_2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTI3_2 xin trimb3 ti3_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTO3_2 to3_2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78
XSTO3_2 xout TRIM3 to3_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTI3_3 ti3_3 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTI3_3 xin trimb3 ti3_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTO3_3 to3_3 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78
XSTO3_3 xout TRIM3 to3_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTI3_4 ti3_4 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTI3_4 xin trimb3 ti3_4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTO3_4 to3_4 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78
XSTO3_4 xout TRIM3 to3_4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTI3_5 ti3_5 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTI3_5 xin trimb3 ti3_5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTO3_5 to3_5 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78
XSTO3_5 xout TRIM3 to3_5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTI3_6 ti3_6 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTI3_6 xin trimb3 ti3_6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTO3_6 to3_6 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78
XSTO3_6 xout TRIM3 to3_6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTI3_7 ti3_7 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTI3_7 xin trimb3 ti3_7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTO3_7 to3_7 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78
XSTO3_7 xout TRIM3 to3_7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDUM0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDUM1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Copy of four output units for the comparator's storage timer, about 10 nA. Its current
* follows the trimmed ramp current, without the output side's trim units.
XMTM ITIMER mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78 mult=4 m=4

* output steering, a transmission gate so that the ramp reaches the ceiling at 0.8 V
XSRUN iout RUN RAMP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSRUNP RAMP runb iout VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSIDLE iout runb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset
XSRST RAMP runb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* C_R, 1.93 pF, sized so that the trim sits mid-range over the corners
XCR RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=30.9 l=30.9

* Ceiling detector. A threshold on the ramp itself would follow a MOS threshold,
* so a share of the ramp, from a capacitive tap, is compared with a level made by
* a copy of I_H in res_xhigh_po. The level is I_H times R, and the ramp's current
* is I_H times the trim's ratio, so the ceiling lands near 1.7 times the code-15
* width at every corner and every TRIM. The detector has its own bias diode on
* ICEIL and stays biased between pulses (about 0.12 uA): switched with RUN, its
* branches kicked the ramp mirror's gate, and its large load took microseconds
* to charge after each RUN rise.

* ceiling bias, 25 nA from the hp core
XMCD ICEIL ICEIL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tap of about 0.58 with the comparator's gate, reset with the ramp, which it loads with 0.1 pF
XCtap_top RAMP tap sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCtap_bottom tap VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XSTAP tap runb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level, about 0.13 V at tt from 1.5 times the bias into 3.5 MOhm
XMLV level ICEIL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRLV1 level lv1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=54.8
XRLV2 lv1 lv2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=54.8
XRLV3 lv2 lv3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=54.8
XRLV4 lv3 lv4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=54.8
XRLV5 lv4 lv5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=54.8
XRLV6 lv5 lv6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=54.8
XRLV7 lv6 lv7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=54.8
XRLV8 lv7 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=54.8

* Comparator, PMOS pair on a 60 nA tail. The pair and its load are large for an
* offset near 4 mV sigma, 3% of the level, and the load's W/L of 6 keeps its
* diode low enough to leave the pair in saturation at ff and 70 C.
XMCT ctail ICEIL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9.6 l=8 ad=2.784 as=2.784 pd=19.78 ps=19.78
XMCA cd1 tap ctail VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCB cd2 level ctail VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCL1 cd1 cd1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMCL2 cd2 cd1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Second stage. cd2 swings only up to the tail, 0.4 V at the fast corner, so it
* drives a small NMOS against a few nA rather than an inverter.
XMC2N ceil_o cd2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2P ceil_o ICEIL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.8 l=8 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMCIP CEIL ceil_o VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCIN CEIL ceil_o VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load estimates
Cw_ibias IBIAS VSS 5f
Cw_mirror mirror VSS 20f
Cw_xin xin VSS 10f
Cw_xout xout VSS 10f
Cw_iceil ICEIL VSS 5f
Cw_iout iout VSS 20f
Cw_ramp RAMP VSS 10f
Cw_tap tap VSS 2f
Cw_level level VSS 5f
Cw_cd2 cd2 VSS 2f
Cw_ceil_o ceil_o VSS 2f

.ends ramp
