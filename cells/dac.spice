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

* Unit W/L = 3.5/20 um, seven times the first unit's area, holds every step under 0.1 LSB sigma
* of mismatch at slow. W/L rose 1.5 times with it, so the units sit a little deeper in weak
* inversion and keep their headroom; L = 20 um is the longest that the model bins take.

* Every unit has its own cascode of 3.5/1 um (3.71/1 um on the diode), gate on IBIAS. At 20
* times the unit's W/L it holds the unit's source-drain drop at about 0.1 V whatever the
* supply, 0.12 V at ss, 0 C and 0.8 V, still past four U_T.

* bias diode, four units 6% wider so that a unit still carries the first design's 10 nA
XMD0 xd0 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.71 l=20 ad=1.076 as=1.076 pd=8 ps=8
XMD0C IBIAS IBIAS xd0 VDD sky130_fd_pr__pfet_01v8_lvt w=3.71 l=1 ad=1.076 as=1.076 pd=8 ps=8
XMD1 xd1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.71 l=20 ad=1.076 as=1.076 pd=8 ps=8
XMD1C IBIAS IBIAS xd1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.71 l=1 ad=1.076 as=1.076 pd=8 ps=8
XMD2 xd2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.71 l=20 ad=1.076 as=1.076 pd=8 ps=8
XMD2C IBIAS IBIAS xd2 VDD sky130_fd_pr__pfet_01v8_lvt w=3.71 l=1 ad=1.076 as=1.076 pd=8 ps=8
XMD3 xd3 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.71 l=20 ad=1.076 as=1.076 pd=8 ps=8
XMD3C IBIAS IBIAS xd3 VDD sky130_fd_pr__pfet_01v8_lvt w=3.71 l=1 ad=1.076 as=1.076 pd=8 ps=8

* N0 as three units, 3 against the 2.99 set from the comparator's delay
XMZ0 uzc0 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMZ0C uz IBIAS uzc0 VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMZ1 uzc1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMZ1C uz IBIAS uzc1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMZ2 uzc2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMZ2C uz IBIAS uzc2 VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* binary units, one drain node a bit
XMUB0_0 ub0c0 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMUB0_0C ub0 IBIAS ub0c0 VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMUB1_0 ub1c0 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMUB1_0C ub1 IBIAS ub1c0 VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMUB1_1 ub1c1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMUB1_1C ub1 IBIAS ub1c1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMUB2_0 ub2c0 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMUB2_0C ub2 IBIAS ub2c0 VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMUB2_1 ub2c1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMUB2_1C ub2 IBIAS ub2c1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMUB2_2 ub2c2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMUB2_2C ub2 IBIAS ub2c2 VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMUB2_3 ub2c3 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMUB2_3C ub2 IBIAS ub2c3 VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMUB3_0 ub3c0 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMUB3_0C ub3 IBIAS ub3c0 VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMUB3_1 ub3c1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMUB3_1C ub3 IBIAS ub3c1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMUB3_2 ub3c2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMUB3_2C ub3 IBIAS ub3c2 VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMUB3_3 ub3c3 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMUB3_3C ub3 IBIAS ub3c3 VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMUB3_4 ub3c4 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMUB3_4C ub3 IBIAS ub3c4 VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMUB3_5 ub3c5 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMUB3_5C ub3 IBIAS ub3c5 VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMUB3_6 ub3c6 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMUB3_6C ub3 IBIAS ub3c6 VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMUB3_7 ub3c7 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMUB3_7C ub3 IBIAS ub3c7 VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* dummies, gates on the shared IBIAS poly, narrow to keep their load off the bias node
XMDUM0 VDD IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDUM1 VDD IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDUM2 VDD IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDUM3 VDD IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDUM0C VDD IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDUM1C VDD IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDUM2C VDD IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDUM3C VDD IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
