yield_dac: DAC copies on their own bias sources, VTH at CODE 0 and at each bit alone

* Every copy draws its own mismatch. The run starts from zero with uic, as dac_steps does. Each
* bias source starts at 1 uA, as the reference's start-up injector does, because the 3.5/20 um units'
* gates took past 80 us to slew down on 40 nA alone. What remains of the settling at 60 us is
* common to every copy, so the sigmas across copies do not see it.
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 10

* CODE 0 until 60 us, then bits 0 to 3 alone for 4 us each
Vcode0 code0_source 0 pwl(0 0 60u 0 60.005u {vdd} 64u {vdd} 64.005u 0)
Rcode0 code0_source code0 10k
Vcode1 code1_source 0 pwl(0 0 64u 0 64.005u {vdd} 68u {vdd} 68.005u 0)
Rcode1 code1_source code1 10k
Vcode2 code2_source 0 pwl(0 0 68u 0 68.005u {vdd} 72u {vdd} 72.005u 0)
Rcode2 code2_source code2 10k
Vcode3 code3_source 0 pwl(0 0 72u 0 72.005u {vdd} 76u {vdd} 76.005u 0)
Rcode3 code3_source code3 10k

* each copy loaded by a comparator input
Ibias0 bias0 0 pwl(0 0 2u 1u 20u 1u 21u 40n)
xdac0 vdd 0 bias0 code0 code1 code2 code3 vth0 dac
Xload0 vdd vth0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
Ibias1 bias1 0 pwl(0 0 2u 1u 20u 1u 21u 40n)
xdac1 vdd 0 bias1 code0 code1 code2 code3 vth1 dac
Xload1 vdd vth1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
Ibias2 bias2 0 pwl(0 0 2u 1u 20u 1u 21u 40n)
xdac2 vdd 0 bias2 code0 code1 code2 code3 vth2 dac
Xload2 vdd vth2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
Ibias3 bias3 0 pwl(0 0 2u 1u 20u 1u 21u 40n)
xdac3 vdd 0 bias3 code0 code1 code2 code3 vth3 dac
Xload3 vdd vth3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
Ibias4 bias4 0 pwl(0 0 2u 1u 20u 1u 21u 40n)
xdac4 vdd 0 bias4 code0 code1 code2 code3 vth4 dac
Xload4 vdd vth4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
Ibias5 bias5 0 pwl(0 0 2u 1u 20u 1u 21u 40n)
xdac5 vdd 0 bias5 code0 code1 code2 code3 vth5 dac
Xload5 vdd vth5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
Ibias6 bias6 0 pwl(0 0 2u 1u 20u 1u 21u 40n)
xdac6 vdd 0 bias6 code0 code1 code2 code3 vth6 dac
Xload6 vdd vth6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
Ibias7 bias7 0 pwl(0 0 2u 1u 20u 1u 21u 40n)
xdac7 vdd 0 bias7 code0 code1 code2 code3 vth7 dac
Xload7 vdd vth7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

.option method=gear reltol=1e-4
.save v(vth0) v(vth1) v(vth2) v(vth3) v(vth4) v(vth5) v(vth6) v(vth7)

.control
set num_threads=1
tran 10n 76u 0 50n uic
wrdata dac.dat v(vth0) v(vth1) v(vth2) v(vth3) v(vth4) v(vth5) v(vth6) v(vth7)
.endc
.end
