* ramp: trimmed charging mirror, ramp capacitor and ceiling detector

.subckt ramp VDD VSS IBIAS TRIM0 TRIM1 TRIM2 TRIM3 RUN RAMP CEIL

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

* fixed input side, 40 units in weak inversion at about 2 nA each
XMI0 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI4 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI5 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI6 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI7 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI8 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI9 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI10 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI11 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI12 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI13 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI14 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI15 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI16 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI17 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI18 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI19 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI20 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI21 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI22 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI23 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI24 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI25 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI26 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI27 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI28 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI29 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI30 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI31 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI32 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI33 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI34 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI35 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI36 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI37 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI38 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI39 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fixed output side, 45 units of W = 1.4 um, which sets k. The narrow-width effect
* brings k down to 1.27 from the width ratio of 1.4.
XMO0 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO1 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO2 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO3 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO4 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO5 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO6 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO7 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO8 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO9 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO10 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO11 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO12 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO13 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO14 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO15 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO16 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO17 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO18 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO19 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO20 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO21 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO22 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO23 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO24 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO25 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO26 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO27 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO28 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO29 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO30 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO31 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO32 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO33 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO34 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO35 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO36 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO37 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO38 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO39 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO40 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO41 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO42 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO43 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMO44 iout IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38

* trim cells: one input unit and one output unit each, only one of them connected
* The input side needs a transmission gate, since IBIAS sits at 0.35 to 0.8 V. Its PMOS has
* L = 4 um, because a short one leaks a whole unit current at the fast corner.
XMTI0_0 ti0_0 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTI0_0 ti0_0 TRIM0 IBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTIP0_0 IBIAS trimb0 ti0_0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTO0_0 to0_0 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XSTO0_0 to0_0 trimb0 iout VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTI1_0 ti1_0 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTI1_0 ti1_0 TRIM1 IBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTIP1_0 IBIAS trimb1 ti1_0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTO1_0 to1_0 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XSTO1_0 to1_0 trimb1 iout VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTI1_1 ti1_1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTI1_1 ti1_1 TRIM1 IBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTIP1_1 IBIAS trimb1 ti1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTO1_1 to1_1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XSTO1_1 to1_1 trimb1 iout VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTI2_0 ti2_0 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTI2_0 ti2_0 TRIM2 IBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTIP2_0 IBIAS trimb2 ti2_0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTO2_0 to2_0 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XSTO2_0 to2_0 trimb2 iout VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTI2_1 ti2_1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTI2_1 ti2_1 TRIM2 IBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTIP2_1 IBIAS trimb2 ti2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTO2_1 to2_1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XSTO2_1 to2_1 trimb2 iout VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTI2_2 ti2_2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTI2_2 ti2_2 TRIM2 IBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTIP2_2 IBIAS trimb2 ti2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTO2_2 to2_2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XSTO2_2 to2_2 trimb2 iout VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTI2_3 ti2_3 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTI2_3 ti2_3 TRIM2 IBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTIP2_3 IBIAS trimb2 ti2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTO2_3 to2_3 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XSTO2_3 to2_3 trimb2 iout VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTI3_0 ti3_0 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTI3_0 ti3_0 TRIM3 IBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTIP3_0 IBIAS trimb3 ti3_0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTO3_0 to3_0 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XSTO3_0 to3_0 trimb3 iout VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTI3_1 ti3_1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTI3_1 ti3_1 TRIM3 IBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTIP3_1 IBIAS trimb3 ti3_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTO3_1 to3_1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XSTO3_1 to3_1 trimb3 iout VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTI3_2 ti3_2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTI3_2 ti3_2 TRIM3 IBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTIP3_2 IBIAS trimb3 ti3_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTO3_2 to3_2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XSTO3_2 to3_2 trimb3 iout VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTI3_3 ti3_3 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTI3_3 ti3_3 TRIM3 IBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTIP3_3 IBIAS trimb3 ti3_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTO3_3 to3_3 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XSTO3_3 to3_3 trimb3 iout VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTI3_4 ti3_4 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTI3_4 ti3_4 TRIM3 IBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTIP3_4 IBIAS trimb3 ti3_4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTO3_4 to3_4 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XSTO3_4 to3_4 trimb3 iout VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTI3_5 ti3_5 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTI3_5 ti3_5 TRIM3 IBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTIP3_5 IBIAS trimb3 ti3_5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTO3_5 to3_5 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XSTO3_5 to3_5 trimb3 iout VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTI3_6 ti3_6 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTI3_6 ti3_6 TRIM3 IBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTIP3_6 IBIAS trimb3 ti3_6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTO3_6 to3_6 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XSTO3_6 to3_6 trimb3 iout VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTI3_7 ti3_7 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTI3_7 ti3_7 TRIM3 IBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTIP3_7 IBIAS trimb3 ti3_7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTO3_7 to3_7 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XSTO3_7 to3_7 trimb3 iout VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDUM0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDUM1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output steering, a transmission gate so that the ramp reaches the ceiling at 0.8 V
XSRUN iout RUN RAMP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSRUNP RAMP runb iout VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSIDLE iout runb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset
XSRST RAMP runb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* C_R, 2.0 pF
XCR RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ceiling detector, one unit current against a long NMOS on the ramp
XMCP ceild IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN ceild RAMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNC CEIL ceild VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC CEIL ceild VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load estimates
Cw_ibias IBIAS VSS 20f
Cw_iout iout VSS 20f
Cw_ramp RAMP VSS 10f

.ends ramp
