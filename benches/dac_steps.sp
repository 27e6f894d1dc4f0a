dac_steps: VTH of the DAC alone at static CODE 0 to 15

* Supply ramp, with I_X from a bench source in place of the reference that follows it.
* The run starts from zero with uic, since an operating point can lose R_L's body
* expression in a mismatch sample. The bench source starts at 1 uA, as the reference's start-up
* injector does, and the bias node then takes about 100 us to settle on the units' gate area.
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 10
Ibias ibias 0 pwl(0 0 2u 1u 20u 1u 21u 40n)

* CODE counts up from 160 us, one code every 10 us, 5 ns edges through the driver's resistance
Vcode0 code0_source 0 pwl(0 0 160u 0 160.005u {vdd} 170u {vdd} 170.005u 0 180u 0
+ 180.005u {vdd} 190u {vdd} 190.005u 0 200u 0 200.005u {vdd} 210u {vdd} 210.005u 0 220u 0
+ 220.005u {vdd} 230u {vdd} 230.005u 0 240u 0 240.005u {vdd} 250u {vdd} 250.005u 0 260u 0
+ 260.005u {vdd} 270u {vdd} 270.005u 0 280u 0 280.005u {vdd} 290u {vdd} 290.005u 0
+ 300u 0 300.005u {vdd})
Vcode1 code1_source 0 pwl(0 0 170u 0 170.005u {vdd} 190u {vdd} 190.005u 0 210u 0
+ 210.005u {vdd} 230u {vdd} 230.005u 0 250u 0 250.005u {vdd} 270u {vdd} 270.005u 0 290u 0
+ 290.005u {vdd})
Vcode2 code2_source 0 pwl(0 0 190u 0 190.005u {vdd} 230u {vdd} 230.005u 0 270u 0
+ 270.005u {vdd})
Vcode3 code3_source 0 pwl(0 0 230u 0 230.005u {vdd})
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
tran 10n 310u 0 50n uic
meas tran vth00 find v(vth) at=159.8u
meas tran vth01 find v(vth) at=169.8u
meas tran vth02 find v(vth) at=179.8u
meas tran vth03 find v(vth) at=189.8u
meas tran vth04 find v(vth) at=199.8u
meas tran vth05 find v(vth) at=209.8u
meas tran vth06 find v(vth) at=219.8u
meas tran vth07 find v(vth) at=229.8u
meas tran vth08 find v(vth) at=239.8u
meas tran vth09 find v(vth) at=249.8u
meas tran vth10 find v(vth) at=259.8u
meas tran vth11 find v(vth) at=269.8u
meas tran vth12 find v(vth) at=279.8u
meas tran vth13 find v(vth) at=289.8u
meas tran vth14 find v(vth) at=299.8u
meas tran vth15 find v(vth) at=309.8u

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

* each step's error, for the sigma over mismatch samples
let error = step / mean_step - 1
let e00 = error[0]
echo "step_00_lsb = $&e00"
let e01 = error[1]
echo "step_01_lsb = $&e01"
let e02 = error[2]
echo "step_02_lsb = $&e02"
let e03 = error[3]
echo "step_03_lsb = $&e03"
let e04 = error[4]
echo "step_04_lsb = $&e04"
let e05 = error[5]
echo "step_05_lsb = $&e05"
let e06 = error[6]
echo "step_06_lsb = $&e06"
let e07 = error[7]
echo "step_07_lsb = $&e07"
let e08 = error[8]
echo "step_08_lsb = $&e08"
let e09 = error[9]
echo "step_09_lsb = $&e09"
let e10 = error[10]
echo "step_10_lsb = $&e10"
let e11 = error[11]
echo "step_11_lsb = $&e11"
let e12 = error[12]
echo "step_12_lsb = $&e12"
let e13 = error[13]
echo "step_13_lsb = $&e13"
let e14 = error[14]
echo "step_14_lsb = $&e14"
.endc

.end
