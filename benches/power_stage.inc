* power_stage: the converter's switches and their drivers, for the benches

.subckt power_stage VDD VSS VOUT VSW PHASE PMOS_ON PGATE

* Low-side switch, 0.44 Ohm at 0.9 V gate drive (tt). Per-finger widths stay
* on the kit's LVT bins. Drain junctions give most of the VSW capacitance.
xlow VSW ngate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5005 l=0.15 nf=715
+ ad=726 as=726 pd=5212 ps=5212

* High-side switch, 4.5 Ohm at 1.0 V gate drive (tt), body on VOUT
xhigh VSW PGATE VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2000 l=0.35 nf=400
+ ad=290 as=290 pd=2116 ps=2116

* low-side driver on VDD, four stages from PHASE
xnd1_p nd1 PHASE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd1_n nd1 PHASE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnd2_p nd2 nd1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2 as=2 pd=14.6 ps=14.6
xnd2_n nd2 nd1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
xnd3_p nd3 nd2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35 l=0.35 nf=5 ad=5 as=5 pd=38 ps=38
xnd3_n nd3 nd2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 ad=2 as=2 pd=16 ps=16
xnd4_p ngate nd3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=210 l=0.35 nf=30 ad=30 as=30 pd=220 ps=220
xnd4_n ngate nd3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=84 l=0.15 nf=12 ad=12 as=12 pd=90 ps=90

* high-side driver on VOUT, three stages from PMOS_ON
xpd1_p pd1 PMOS_ON VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd1_n pd1 PMOS_ON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2_p pd2 pd1 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=2 ad=2 as=2 pd=16 ps=16
xpd2_n pd2 pd1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=1 as=1 pd=9 ps=9
xpd3_p PGATE pd2 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=140 l=0.35 nf=20 ad=20 as=20 pd=150 ps=150
xpd3_n PGATE pd2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=70 l=0.15 nf=10 ad=10 as=10 pd=75 ps=75

* Wire, pad and board load. It brings VSW to about 6 pF, the top of the
* range, where the latch sees the slowest switch-node edge.
Cw_vsw VSW VSS 2.3p

.ends power_stage
