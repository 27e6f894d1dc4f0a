noise: timing noise of the pulse end at codes 0 and 15, from .noise at the crossing

* TRIM of the trimmed die, 7 at tt (3 at slow and 13 at fast with --at trim=N)
.param trim=7

Vdd vdd 0 {vdd}
Bkelvin kelvin 0 v = temper + 273.15
Vtrim0 trim0 0 {vdd * (trim - 2 * floor(trim / 2))}
Vtrim1 trim1 0 {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
Vtrim2 trim2 0 {vdd * (floor(trim / 4) - 2 * floor(trim / 8))}
Vtrim3 trim3 0 {vdd * floor(trim / 8)}
Vcode15 code15 0 {vdd}

* Reference on replicas of its loads. Its currents at this corner go to the bench sources
* below after the first operating point. Its output noise reaches the DACs and the ramp through
* copies that are switched on in place of those sources, so that its share shows apart.
Xref vdd 0 ref_x ref_h ref_b ref_c ready iref
Cready ready 0 5f
Vref_x ref_x ib_ref_dac 0
Vref_h ref_h ib_ref_ramp 0
Vref_b ref_b ib_ref_cmp 0
Vref_c ref_c ic_ref_ramp 0
Xref_dac vdd 0 ib_ref_dac 0 0 0 0 vth_ref dac
Xref_ramp vdd 0 ib_ref_ramp trim0 trim1 trim2 trim3 vdd ramp_ref ceil_ref ic_ref_ramp 0 ramp
Vhold_ref ramp_ref 0 0.1
Cceil_ref ceil_ref 0 5f
Xref_cmp vdd 0 ib_ref_cmp cm0 vth_ref vdd 0 out_ref 0 comparator
Fref_dac0 ib_dac0 0 Vref_x 0
Fref_dac15 ib_dac15 0 Vref_x 0
Fref_ramp ib_ramp 0 Vref_h 0

* R_X and the output copy's resistor in the reference are res_xhigh_po too, and get ideal
* resistors as R_L does below
Irx_copy vdd rx_copy 100n
XRX1 rx_copy rx1 0 sky130_fd_pr__res_xhigh_po w=0.35 l=27.4
XRX2 rx1 rx2 0 sky130_fd_pr__res_xhigh_po w=0.35 l=27.4
XRX3 rx2 rx3 0 sky130_fd_pr__res_xhigh_po w=0.35 l=27.4
XRX4 rx3 rx4 0 sky130_fd_pr__res_xhigh_po w=0.35 l=27.4
XRX5 rx4 rx5 0 sky130_fd_pr__res_xhigh_po w=0.35 l=27.4
XRX6 rx5 rx6 0 sky130_fd_pr__res_xhigh_po w=0.35 l=27.4
XRX7 rx6 rx7 0 sky130_fd_pr__res_xhigh_po w=0.35 l=27.4
XRX8 rx7 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=27.4
Irox_copy vdd rox_copy 100n
XROX1 rox_copy rox1 0 sky130_fd_pr__res_xhigh_po w=0.35 l=26.5
XROX2 rox1 rox2 0 sky130_fd_pr__res_xhigh_po w=0.35 l=26.5
XROX3 rox2 rox3 0 sky130_fd_pr__res_xhigh_po w=0.35 l=26.5
XROX4 rox3 rox4 0 sky130_fd_pr__res_xhigh_po w=0.35 l=26.5
XROX5 rox4 rox5 0 sky130_fd_pr__res_xhigh_po w=0.35 l=26.5
XROX6 rox5 rox6 0 sky130_fd_pr__res_xhigh_po w=0.35 l=26.5
XROX7 rox6 rox7 0 sky130_fd_pr__res_xhigh_po w=0.35 l=26.5
XROX8 rox7 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=26.5
Rthermal_x thermal_x 0 1.6meg
Vthermal_x thermal_x 0 0
Fthermal_x 0 xref.tail_x Vthermal_x 1
Rthermal_ox thermal_ox 0 1.6meg
Vthermal_ox thermal_ox 0 0
Fthermal_ox 0 xref.tail_ox Vthermal_ox 1

* Every comparator is at the decision: AZ low, BURST high, ITIMER held at VSS. Its stores keep
* the balance of the storage, so a huge inductor across each store switch sets that balance in
* DC and is open at every frequency of the sweep.
Lref_vs xref_cmp.vs xref_cmp.x2 1e12
Lref_g2 xref_cmp.g2 xref_cmp.o2 1e12

* comparators with ideal inputs at the two thresholds
Vcm0 cm0 0 0.03
Vcm15 cm15 0 0.16
Vin0 inp0 cm0 dc 0 ac 1
Vin15 inp15 cm15 dc 0 ac 1
Ib_cmp0 ib_cmp0 0 100n
Ib_cmp15 ib_cmp15 0 100n
Xcmp0 vdd 0 ib_cmp0 inp0 cm0 vdd 0 out0 0 comparator
Xcmp15 vdd 0 ib_cmp15 inp15 cm15 vdd 0 out15 0 comparator
Lcmp0_vs xcmp0.vs xcmp0.x2 1e12
Lcmp0_g2 xcmp0.g2 xcmp0.o2 1e12
Lcmp15_vs xcmp15.vs xcmp15.x2 1e12
Lcmp15_g2 xcmp15.g2 xcmp15.o2 1e12

* DAC thresholds, each loaded by a comparator's INN
Ib_dac0 ib_dac0 0 dc 40n ac 1
Ib_dac15 ib_dac15 0 dc 40n ac 1
Xdac0 vdd 0 ib_dac0 0 0 0 0 vth0 dac
Xdac15 vdd 0 ib_dac15 code15 code15 code15 code15 vth15 dac
Ib_load0 ib_load0 0 100n
Ib_load15 ib_load15 0 100n
Xload0 vdd 0 ib_load0 cm0 vth0 vdd 0 load_out0 0 comparator
Xload15 vdd 0 ib_load15 cm15 vth15 vdd 0 load_out15 0 comparator
Lload0_vs xload0.vs xload0.x2 1e12
Lload0_g2 xload0.g2 xload0.o2 1e12
Lload15_vs xload15.vs xload15.x2 1e12
Lload15_g2 xload15.g2 xload15.o2 1e12

* R_L's thermal noise. The body of res_xhigh_po is silent in .noise, so an ideal resistor of
* R_L's value at this corner, shorted by Vthermal, has its noise current copied into each threshold.
Rthermal thermal 0 890k
Vthermal thermal 0 0
Fthermal0 0 vth0 Vthermal 1
Fthermal15 0 vth15 Vthermal 1

* copies of R_L and of a res_high_po resistor
Irl_copy vdd rl_copy dc 100n ac 1
XRL0 rl_copy rl1 0 sky130_fd_pr__res_xhigh_po w=0.69 l=70.5
XRL1 rl1 rl2 0 sky130_fd_pr__res_xhigh_po w=0.69 l=70.5
XRL2 rl2 rl3 0 sky130_fd_pr__res_xhigh_po w=0.69 l=70.5
XRL3 rl3 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=70.5
Irh_copy vdd rh_copy dc 100n ac 1
XRH rh_copy 0 0 sky130_fd_pr__res_high_po w=0.35 l=165

* Ramp mirror into C_R with a comparator's INP on it. The inductor holds the ramp at 0.1 V
* in DC alone.
Ib_ramp ib_ramp 0 100n
Ic_ramp ic_ramp 0 25n
Xramp vdd 0 ib_ramp trim0 trim1 trim2 trim3 vdd ramp ceil ic_ramp 0 ramp
Cceil ceil 0 5f
Ib_ramp_load ib_ramp_load 0 100n
Xramp_load vdd 0 ib_ramp_load ramp hold vdd 0 ramp_load_out 0 comparator
Lramp_load_vs xramp_load.vs xramp_load.x2 1e12
Lramp_load_g2 xramp_load.g2 xramp_load.o2 1e12
Lhold ramp hold 1e12
Vhold hold 0 0.1
Iramp 0 ramp dc 0 ac 1

.control
set num_threads=1

* reference currents
op
let ix = -i(vref_x)
let ih = -i(vref_h)
let ib = -i(vref_b)
let ic = -i(vref_c)
let rl = v(rl_copy) / 100n
let rx = v(rx_copy) / 100n
let rox = v(rox_copy) / 100n
set ix = $&ix
set ih = $&ih
set ib = $&ib
set ic = $&ic
set rl = $&rl
set rx = $&rx
set rox = $&rox
alter ib_dac0 dc = $ix
alter ib_dac15 dc = $ix
alter ib_ramp dc = $ih
alter ic_ramp dc = $ic
alter ib_cmp0 dc = $ib
alter ib_cmp15 dc = $ib
alter ib_load0 dc = $ib
alter ib_load15 dc = $ib
alter ib_ramp_load dc = $ib
alter rthermal = $rl
alter rthermal_x = $rx
alter rthermal_ox = $rox

* Thresholds and crossings. The trimmed die's slope gives the 133.3 ns step from the DAC's
* step, and the ramp crosses VTH after VTH/slope.
op
set values = $curplot
let ix = $ix
let vth0 = v(vth0)
let vth15 = v(vth15)
let ir = i(vhold)
let kelvin = v(kelvin)
let rl = v(rl_copy) / 100n
let slope = (vth15 - vth0) / (15 * 133.3n)
let tx0 = vth0 / slope
let tx15 = vth15 / slope
set vth0 = $&vth0
set vth15 = $&vth15
alter vcm0 dc = $vth0
alter vcm15 dc = $vth15

* res_xhigh_po and res_high_po against 4kTR
noise v(rl_copy) irl_copy lin 11 1k 2k
set run = $curplot
setplot $values
let xhigh_ratio = {$run}.onoise_total / sqrt(4 * boltz * kelvin * rl * 1k)
noise v(rh_copy) irh_copy lin 11 1k 2k
set run = $curplot
setplot $values
let high_ratio = {$run}.onoise_total / sqrt(4 * boltz * kelvin * v(rh_copy) / 100n * 1k)

* comparator filter to o2, normalised at 1 kHz, and C_R
ac dec 100 1 1g
set gain = $curplot
let g0 = vm(xcmp0.o2)[300]
let g15 = vm(xcmp15.o2)[300]
let h0 = (vm(xcmp0.o2) / g0)^2
let h15 = (vm(xcmp15.o2) / g15)^2
let b0 = integ(h0)
let cr = imag(1 / v(ramp)[400]) / (2 * pi * 10k)
setplot $values
let cr = {$gain}.cr
let gain0 = {$gain}.g0
let bandwidth0 = {$gain}.b0[length({$gain}.b0) - 1]

* Comparator. The crossing sees its noise less the noise held at the end of storage, about
* 30 ns before RUN, hence 4 sin^2(pi f T). Above 10/T the sweep's points are too sparse for
* sin^2, so its mean of 1/2 stands in.
noise v(xcmp0.o2) vin0 dec 100 1 1g
setplot previous
set run = $curplot
let f = frequency
let t = {$values}.tx0 + 30n
let w = (f lt 10 / t) * 4 * sin(pi * f * t)^2 + (f ge 10 / t) * 2
let c = integ(onoise_spectrum^2 * w) / {$gain}.g0^2
setplot $values
let cmp0 = sqrt({$run}.c[length({$run}.c) - 1])

noise v(xcmp15.o2) vin15 dec 100 1 1g
setplot previous
set run = $curplot
let f = frequency
let t = {$values}.tx15 + 30n
let w = (f lt 10 / t) * 4 * sin(pi * f * t)^2 + (f ge 10 / t) * 2
let c = integ(onoise_spectrum^2 * w) / {$gain}.g15^2
setplot $values
let cmp15 = sqrt({$run}.c[length({$run}.c) - 1])

* thresholds through the comparator filter, DAC alone
alter fthermal0 gain = 0
alter fthermal15 gain = 0
noise v(vth0) ib_dac0 dec 100 1 1g
setplot previous
set run = $curplot
let c = integ(onoise_spectrum^2 * {$gain}.h0)
setplot $values
let dac0 = sqrt({$run}.c[length({$run}.c) - 1])

noise v(vth15) ib_dac15 dec 100 1 1g
setplot previous
set run = $curplot
let c = integ(onoise_spectrum^2 * {$gain}.h15)
setplot $values
let dac15 = sqrt({$run}.c[length({$run}.c) - 1])

* thresholds with R_L
alter fthermal0 gain = 1
alter fthermal15 gain = 1
noise v(vth0) ib_dac0 dec 100 1 1g
setplot previous
set run = $curplot
let c = integ(onoise_spectrum^2 * {$gain}.h0)
setplot $values
let vth_noise0 = sqrt({$run}.c[length({$run}.c) - 1])

noise v(vth15) ib_dac15 dec 100 1 1g
setplot previous
set run = $curplot
let c = integ(onoise_spectrum^2 * {$gain}.h15)
setplot $values
let vth_noise15 = sqrt({$run}.c[length({$run}.c) - 1])

* Ramp from its reset to each crossing, and the reset's kT/C. The comparator's input sees
* the ramp's voltage less its value at the reset, hence 4 sin^2 again.
noise v(ramp) iramp dec 100 1 1g
setplot previous
set run = $curplot
let f = frequency
let t = {$values}.tx0
let w = ((f lt 10 / t) * 4 * sin(pi * f * t)^2 + (f ge 10 / t) * 2) * {$gain}.h0
let q0 = integ(onoise_spectrum^2 * w)
let t = {$values}.tx15
let w = ((f lt 10 / t) * 4 * sin(pi * f * t)^2 + (f ge 10 / t) * 2) * {$gain}.h15
let q15 = integ(onoise_spectrum^2 * w)
setplot $values
let ramp0 = sqrt({$run}.q0[length({$run}.q0) - 1])
let ramp15 = sqrt({$run}.q15[length({$run}.q15) - 1])
let reset = sqrt(boltz * kelvin / cr)

* the same with the reference's output noise
alter ib_dac0 dc = 0
alter ib_dac15 dc = 0
alter ib_ramp dc = 0
alter fref_dac0 gain = -1
alter fref_dac15 gain = -1
alter fref_ramp gain = -1
noise v(vth0) ib_dac0 dec 100 1 1g
setplot previous
set run = $curplot
let c = integ(onoise_spectrum^2 * {$gain}.h0)
setplot $values
let all_vth0 = sqrt({$run}.c[length({$run}.c) - 1])

noise v(vth15) ib_dac15 dec 100 1 1g
setplot previous
set run = $curplot
let c = integ(onoise_spectrum^2 * {$gain}.h15)
setplot $values
let all_vth15 = sqrt({$run}.c[length({$run}.c) - 1])

noise v(ramp) iramp dec 100 1 1g
setplot previous
set run = $curplot
let f = frequency
let t = {$values}.tx0
let w = ((f lt 10 / t) * 4 * sin(pi * f * t)^2 + (f ge 10 / t) * 2) * {$gain}.h0
let q0 = integ(onoise_spectrum^2 * w)
let t = {$values}.tx15
let w = ((f lt 10 / t) * 4 * sin(pi * f * t)^2 + (f ge 10 / t) * 2) * {$gain}.h15
let q15 = integ(onoise_spectrum^2 * w)
setplot $values
let all_ramp0 = sqrt({$run}.q0[length({$run}.q0) - 1])
let all_ramp15 = sqrt({$run}.q15[length({$run}.q15) - 1])

* jitter
let jitter0 = sqrt(cmp0^2 + all_vth0^2 + all_ramp0^2 + reset^2) / slope
let jitter15 = sqrt(cmp15^2 + all_vth15^2 + all_ramp15^2 + reset^2) / slope

let ix_na = ix * 1e9
let ramp_na = ir * 1e9
let ramp_pf = cr * 1e12
let ramp_slope_mv_us = ir / cr * 1e-3
let rl_mohm = rl * 1e-6
let vth_mv_code0 = vth0 * 1e3
let vth_mv_code15 = vth15 * 1e3
let slope_mv_us = slope * 1e-3
let gain_db = db(gain0)
let bandwidth_mhz = bandwidth0 * 1e-6
let cmp_uv_code0 = cmp0 * 1e6
let cmp_uv_code15 = cmp15 * 1e6
let dac_uv_code0 = dac0 * 1e6
let dac_uv_code15 = dac15 * 1e6
let rl_uv_code0 = sqrt(vth_noise0^2 - dac0^2) * 1e6
let rl_uv_code15 = sqrt(vth_noise15^2 - dac15^2) * 1e6
let ref_vth_uv_code0 = sqrt(all_vth0^2 - vth_noise0^2) * 1e6
let ref_vth_uv_code15 = sqrt(all_vth15^2 - vth_noise15^2) * 1e6
let ref_ramp_uv_code0 = sqrt(all_ramp0^2 - ramp0^2) * 1e6
let ref_ramp_uv_code15 = sqrt(all_ramp15^2 - ramp15^2) * 1e6
let ramp_uv_code0 = ramp0 * 1e6
let ramp_uv_code15 = ramp15 * 1e6
let reset_uv = reset * 1e6
let jitter_ns_code0 = jitter0 * 1e9
let jitter_ns_code15 = jitter15 * 1e9
echo "xhigh_po_noise_ratio = $&xhigh_ratio"
echo "high_po_noise_ratio = $&high_ratio"
echo "ix_na = $&ix_na"
echo "ramp_na = $&ramp_na"
echo "ramp_pf = $&ramp_pf"
echo "ramp_slope_mv_us = $&ramp_slope_mv_us"
echo "rl_mohm = $&rl_mohm"
echo "vth_mv_code0 = $&vth_mv_code0"
echo "vth_mv_code15 = $&vth_mv_code15"
echo "slope_mv_us = $&slope_mv_us"
echo "cmp_gain_db = $&gain_db"
echo "cmp_bandwidth_mhz = $&bandwidth_mhz"
echo "cmp_noise_uv_code0 = $&cmp_uv_code0"
echo "cmp_noise_uv_code15 = $&cmp_uv_code15"
echo "dac_noise_uv_code0 = $&dac_uv_code0"
echo "dac_noise_uv_code15 = $&dac_uv_code15"
echo "rl_noise_uv_code0 = $&rl_uv_code0"
echo "rl_noise_uv_code15 = $&rl_uv_code15"
echo "ramp_noise_uv_code0 = $&ramp_uv_code0"
echo "ramp_noise_uv_code15 = $&ramp_uv_code15"
echo "reset_noise_uv = $&reset_uv"
echo "ref_vth_noise_uv_code0 = $&ref_vth_uv_code0"
echo "ref_vth_noise_uv_code15 = $&ref_vth_uv_code15"
echo "ref_ramp_noise_uv_code0 = $&ref_ramp_uv_code0"
echo "ref_ramp_noise_uv_code15 = $&ref_ramp_uv_code15"
echo "jitter_ns_code0 = $&jitter_ns_code0"
echo "jitter_ns_code15 = $&jitter_ns_code15"
.endc
.end
