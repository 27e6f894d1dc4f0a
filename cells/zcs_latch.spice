* zcs_latch: switch-node polarity at PMOS turn-off, held as EARLY

.subckt zcs_latch VDD VSS VSW VOUT PGATE EARLY

* PGATE sense on the VDD rail. PGATE idles at VOUT, above VDD, which only
* holds the PMOS harder off.
xsn_p pgate_b PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn_n pgate_b PGATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Sample delay, 9 ns at tt and 5 to 18 ns over the corners. An RC of
* res_high_po and MIM sets most of it, so the decision threshold in mA moves
* little. PGATE low empties it.
xdl_p charge pgate_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdl_r charge slow VSS sky130_fd_pr__res_high_po w=0.35 l=70
xdl_c slow VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdl_n slow pgate_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* square up, first stage skewed to trip low
xsq1_p slow_b slow VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsq1_n slow_b slow VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsq2_p sample slow_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsq2_n sample slow_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Evaluation window. The long PMOS stretches it most where the latch is
* slowest (17 ns at ff, 33 ns at tt, 120 ns at ss and 0.8 V).
xpw1_p pw1 sample VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpw1_n pw1 sample VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpw2_p pw2 pw1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpw2_n pw2 pw1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpw3_p late_b pw2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpw3_n late_b pw2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clock = sample AND late_b
xck1_p clock_b sample VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xck1_p2 clock_b late_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xck1_n1 clock_b sample ck1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xck1_n2 ck1 late_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xck2_p clock clock_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck2_n clock clock_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* StrongARM, NMOS inputs. VSW reaches 1.7 V on the gate, inside the 1.8 V
* rating, and the pair works with its common mode above VDD. Long devices
* slow the decision to about 1 ns. At 100 ps the simulator took steps across
* the regeneration with the power stage present and resolved it the wrong way.
xtail tail clock VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin_p side_p VSW tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_n side_n VOUT tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cross-coupled pair
xcc_np out_n out_p side_p VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcc_nn out_p out_n side_n VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcc_pp out_n out_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcc_pn out_p out_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* precharge
xpc1 out_n clock VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc2 out_p clock VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc3 side_p clock VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc4 side_n clock VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Matched inverters isolate the StrongARM from the latch, whose gate load
* depends on the held state and gave a dynamic offset above 3 mV.
xbn_p set out_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbn_n set out_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp_p reset out_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp_n reset out_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NOR set-reset latch holds the decision while the StrongARM precharges
xsr1_p1 sr1 reset VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr1_p2 held held_b sr1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr1_n1 held reset VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsr1_n2 held held_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsr2_p1 sr2 set VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr2_p2 held_b held sr2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr2_n1 held_b set VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsr2_n2 held_b held VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output buffer
xob_p early_b held VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xob_n early_b held VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo_p EARLY early_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo_n EARLY early_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire load estimates
Cw_vsw VSW VSS 3f
Cw_pgate PGATE VSS 2f
Cw_clock clock VSS 2f
Cw_out_n out_n VSS 1f
Cw_out_p out_p VSS 1f
Cw_early EARLY VSS 3f

.ends zcs_latch
