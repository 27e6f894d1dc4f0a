* dac: binary-weighted current-steering threshold DAC

.subckt dac VDD VSS IBIAS CODE0 CODE1 CODE2 CODE3 VTH

* code complements
XMNI0 codeb0 CODE0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI0 codeb0 CODE0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNI1 codeb1 CODE1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI1 codeb1 CODE1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNI2 codeb2 CODE2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI2 codeb2 CODE2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNI3 codeb3 CODE3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI3 codeb3 CODE3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bias diode, four units at 40 nA
XMD0 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit cells at 10 nA, long L for matching, dummies at both ends
* N0 is two whole units and one of W = 0.89 um, sized from the measured comparator delay
XMDUM0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUZ0 uz0 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUZ1 uz1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUZF uzf IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.89 l=10 ad=0.2581 as=0.2581 pd=2.36 ps=2.36
XMUB0_0 ub0_0 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB1_0 ub1_0 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB1_1 ub1_1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB2_0 ub2_0 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB2_1 ub2_1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB2_2 ub2_2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB2_3 ub2_3 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB3_0 ub3_0 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB3_1 ub3_1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB3_2 ub3_2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB3_3 ub3_3 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB3_4 ub3_4 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB3_5 ub3_5 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB3_6 ub3_6 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB3_7 ub3_7 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDUM1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering switches, one pair a unit
XSVZ0 VTH VSS uz0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGZ0 VSS VDD uz0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVZ1 VTH VSS uz1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGZ1 VSS VDD uz1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVZF VTH VSS uzf VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGZF VSS VDD uzf VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVB0_0 VTH codeb0 ub0_0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB0_0 VSS CODE0 ub0_0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVB1_0 VTH codeb1 ub1_0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB1_0 VSS CODE1 ub1_0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVB1_1 VTH codeb1 ub1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB1_1 VSS CODE1 ub1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVB2_0 VTH codeb2 ub2_0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB2_0 VSS CODE2 ub2_0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVB2_1 VTH codeb2 ub2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB2_1 VSS CODE2 ub2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVB2_2 VTH codeb2 ub2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB2_2 VSS CODE2 ub2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVB2_3 VTH codeb2 ub2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB2_3 VSS CODE2 ub2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVB3_0 VTH codeb3 ub3_0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB3_0 VSS CODE3 ub3_0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVB3_1 VTH codeb3 ub3_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB3_1 VSS CODE3 ub3_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVB3_2 VTH codeb3 ub3_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB3_2 VSS CODE3 ub3_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVB3_3 VTH codeb3 ub3_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB3_3 VSS CODE3 ub3_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVB3_4 VTH codeb3 ub3_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB3_4 VSS CODE3 ub3_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVB3_5 VTH codeb3 ub3_5 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB3_5 VSS CODE3 ub3_5 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVB3_6 VTH codeb3 ub3_6 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB3_6 VSS CODE3 ub3_6 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVB3_7 VTH codeb3 ub3_7 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB3_7 VSS CODE3 ub3_7 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* R_L, 0.89 MOhm in four segments
XRL0 VTH rl1 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=70.5
XRL1 rl1 rl2 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=70.5
XRL2 rl2 rl3 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=70.5
XRL3 rl3 VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=70.5

* wire load estimates
Cw_vth VTH VSS 20f
Cw_ibias IBIAS VSS 10f

.ends dac
