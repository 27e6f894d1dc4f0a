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

* bias diode, eight strings of two in series
XMD0T diode0 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD0B IBIAS IBIAS diode0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1T diode1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1B IBIAS IBIAS diode1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2T diode2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2B IBIAS IBIAS diode2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3T diode3 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3B IBIAS IBIAS diode3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4T diode4 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4B IBIAS IBIAS diode4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD5T diode5 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD5B IBIAS IBIAS diode5 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD6T diode6 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD6B IBIAS IBIAS diode6 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD7T diode7 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD7B IBIAS IBIAS diode7 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* N0 as three composites of two strings of two, each one unit at four times its area
* Composite F is sized from the measured comparator delay, for N0 = (500 ns - t_d) / 133.3 ns
* = 2.99 units with t_d = 101 ns at tt. The stacked diode carries about 4% more than four
* single units, so F is 0.85 um wide.
XMZA0T zeroa0 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZA0B uz IBIAS zeroa0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZA1T zeroa1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZA1B uz IBIAS zeroa1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZB0T zerob0 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZB0B uz IBIAS zerob0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZB1T zerob1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZB1B uz IBIAS zerob1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZF0T zerof0 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.85 l=10 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
XMZF0B uz IBIAS zerof0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.85 l=10 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
XMZF1T zerof1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.85 l=10 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
XMZF1B uz IBIAS zerof1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.85 l=10 ad=0.2465 as=0.2465 pd=2.28 ps=2.28

* binary units at 10 nA, one drain node a bit
XMUB0_0 ub0 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB1_0 ub1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB1_1 ub1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB2_0 ub2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB2_1 ub2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB2_2 ub2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB2_3 ub2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB3_0 ub3 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB3_1 ub3 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB3_2 ub3 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB3_3 ub3 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB3_4 ub3 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB3_5 ub3 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB3_6 ub3 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB3_7 ub3 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dummies, gates on the shared IBIAS poly
XMDUM0 VDD IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDUM1 VDD IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDUM2 VDD IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDUM3 VDD IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDUM4 VDD IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDUM5 VDD IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDUM6 VDD IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDUM7 VDD IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDUM8 VDD IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDUM9 VDD IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDUM10 VDD IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering switches, one unit's pair repeated for each unit of a bit
XSVZ_0 VTH VSS uz VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGZ_0 VSS VDD uz VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVZ_1 VTH VSS uz VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGZ_1 VSS VDD uz VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVZ_2 VTH VSS uz VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGZ_2 VSS VDD uz VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVB0_0 VTH codeb0 ub0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB0_0 VSS CODE0 ub0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVB1_0 VTH codeb1 ub1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB1_0 VSS CODE1 ub1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVB1_1 VTH codeb1 ub1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB1_1 VSS CODE1 ub1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVB2_0 VTH codeb2 ub2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB2_0 VSS CODE2 ub2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVB2_1 VTH codeb2 ub2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB2_1 VSS CODE2 ub2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVB2_2 VTH codeb2 ub2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB2_2 VSS CODE2 ub2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVB2_3 VTH codeb2 ub2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB2_3 VSS CODE2 ub2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVB3_0 VTH codeb3 ub3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB3_0 VSS CODE3 ub3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVB3_1 VTH codeb3 ub3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB3_1 VSS CODE3 ub3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVB3_2 VTH codeb3 ub3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB3_2 VSS CODE3 ub3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVB3_3 VTH codeb3 ub3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB3_3 VSS CODE3 ub3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVB3_4 VTH codeb3 ub3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB3_4 VSS CODE3 ub3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVB3_5 VTH codeb3 ub3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB3_5 VSS CODE3 ub3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVB3_6 VTH codeb3 ub3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB3_6 VSS CODE3 ub3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVB3_7 VTH codeb3 ub3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB3_7 VSS CODE3 ub3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* R_L, 0.89 MOhm in four segments
XRL0 VTH rl1 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=70.5
XRL1 rl1 rl2 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=70.5
XRL2 rl2 rl3 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=70.5
XRL3 rl3 VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=70.5

.ends dac
