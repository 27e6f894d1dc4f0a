dac_steps: VTH of the DAC alone at static CODE 0 to 15

* Supply ramp, with I_X from a bench source in place of the reference that follows it.
* The run starts from zero with uic, since an operating point can lose R_L's body
* expression in a mismatch sample. The bias node takes about 50 us to settle.
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 10
Ibias ibias 0 pwl(0 0 10u 40n)

* CODE counts up from 60 us, one code every 10 us, 5 ns edges through the driver's resistance
Vcode0 code0_source 0 pwl(0 0 60u 0 60.005u {vdd} 70u {vdd} 70.005u 0 80u 0
+ 80.005u {vdd} 90u {vdd} 90.005u 0 100u 0 100.005u {vdd} 110u {vdd} 110.005u 0 120u 0
+ 120.005u {vdd} 130u {vdd} 130.005u 0 140u 0 140.005u {vdd} 150u {vdd} 150.005u 0 160u 0
+ 160.005u {vdd} 170u {vdd} 170.005u 0 180u 0 180.005u {vdd} 190u {vdd} 190.005u 0
+ 200u 0 200.005u {vdd})
Vcode1 code1_source 0 pwl(0 0 70u 0 70.005u {vdd} 90u {vdd} 90.005u 0 110u 0
+ 110.005u {vdd} 130u {vdd} 130.005u 0 150u 0 150.005u {vdd} 170u {vdd} 170.005u 0 190u 0
+ 190.005u {vdd})
Vcode2 code2_source 0 pwl(0 0 90u 0 90.005u {vdd} 130u {vdd} 130.005u 0 170u 0
+ 170.005u {vdd})
Vcode3 code3_source 0 pwl(0 0 130u 0 130.005u {vdd})
Rcode0 code0_source code0 10k
Rcode1 code1_source code1 10k
Rcode2 code2_source code2 10k
Rcode3 code3_source code3 10k

xdac vdd 0 ibias code0 code1 code2 code3 vth dac

* comparator input: the threshold side of its PMOS pair, on a burst-level tail
Xpair pair_drain vth tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
Itail vdd tail pwl(0 0 10u 1u)
Rpair pair_drain 0 100k

.option method=gear reltol=1e-4
.save v(vth)

.control
set num_threads=1
tran 10n 210u 0 50n uic
meas tran vth00 find v(vth) at=59.8u
meas tran vth01 find v(vth) at=69.8u
meas tran vth02 find v(vth) at=79.8u
meas tran vth03 find v(vth) at=89.8u
meas tran vth04 find v(vth) at=99.8u
meas tran vth05 find v(vth) at=109.8u
meas tran vth06 find v(vth) at=119.8u
meas tran vth07 find v(vth) at=129.8u
meas tran vth08 find v(vth) at=139.8u
meas tran vth09 find v(vth) at=149.8u
meas tran vth10 find v(vth) at=159.8u
meas tran vth11 find v(vth) at=169.8u
meas tran vth12 find v(vth) at=179.8u
meas tran vth13 find v(vth) at=189.8u
meas tran vth14 find v(vth) at=199.8u
meas tran vth15 find v(vth) at=209.8u

* largest |step / mean step - 1| over the 15 steps
let level = vector(16)
let level[0] = vth00
let level[1] = vth01
let level[2] = vth02
let level[3] = vth03
let level[4] = vth04
let level[5] = vth05
let level[6] = vth06
let level[7] = vth07
let level[8] = vth08
let level[9] = vth09
let level[10] = vth10
let level[11] = vth11
let level[12] = vth12
let level[13] = vth13
let level[14] = vth14
let level[15] = vth15
let mean_step = (level[15] - level[0]) / 15
let step = level[1,15] - level[0,14]
let worst = vecmax(abs(step / mean_step - 1))
let code0_mv = level[0] * 1000
let step_mv = mean_step * 1000
let smallest_mv = vecmin(step) * 1000
echo "vth_code0_mv = $&code0_mv"
echo "vth_step_mv = $&step_mv"
echo "vth_min_step_mv = $&smallest_mv"
echo "vth_dnl_lsb = $&worst"
.endc

.end
