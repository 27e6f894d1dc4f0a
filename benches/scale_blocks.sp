scale_blocks: reference currents, DAC threshold and ramp mirror gain, each block on its own bias

Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 10

* reference, each output held at its load's diode level
xref vdd 0 ix ih ib ic ready iref
Vix vdd_diode ix 0
Vih vdd_diode ih 0
Vib vdd_diode ib 0
Vic vdd_diode ic 0
Bdiode vdd_diode 0 v=v(vdd) - 0.4
Cready ready 0 5f

* DAC on 40 nA, CODE 0 until 150 us, then CODE 15. The source starts at 1 uA, as the
* reference's injector does, since 40 nA alone slews the units' 13 pF gate down from VDD for
* tens of us, and the gate's tail after that lasts about 10 us at slow.
Idac dac_bias 0 pwl(0 0 2u 1u 20u 1u 21u 40n)
Vcode code_source 0 pwl(0 0 150u 0 150.005u {vdd})
Rcode0 code_source code0 10k
Rcode1 code_source code1 10k
Rcode2 code_source code2 10k
Rcode3 code_source code3 10k
xdac vdd 0 dac_bias code0 code1 code2 code3 vth dac
* comparator input stand-in
Xvth_load vdd vth vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ramp mirror on 100 nA, TRIM 7, RUN high, RAMP held at 0.1 V
Iramp ramp_bias 0 100n
Rtrim0 trim0 vdd 10k
Rtrim1 trim1 vdd 10k
Rtrim2 trim2 vdd 10k
Rtrim3 trim3 0 10k
Rrun run vdd 10k
Iceil ceil_bias 0 25n
xramp vdd 0 ramp_bias trim0 trim1 trim2 trim3 run ramp ceil ceil_bias 0 ramp
Vramp ramp 0 0.1
Cceil ceil 0 5f

.option method=gear
.save i(vix) i(vih) i(vib) v(vth) i(vramp)

.control
set num_threads=1
tran 100n 180u uic
meas tran ix avg i(vix) from=50u to=59u
meas tran ih avg i(vih) from=50u to=59u
meas tran ib avg i(vib) from=50u to=59u
meas tran vth0 avg v(vth) from=140u to=149u
meas tran vth15 avg v(vth) from=170u to=179u
meas tran iramp avg i(vramp) from=50u to=59u
let ix_na = ix * 1e9
let ih_na = ih * 1e9
let ib_na = ib * 1e9
let ratio_x_h = ix / ih
let vth0_mv = vth0 * 1e3
let vth15_mv = vth15 * 1e3
let n0_units = 15 * vth0 / (vth15 - vth0)
let dac_gain_kohm = vth15 / 40e-9 / 1e3
let ramp_gain = iramp / 100e-9
echo "ix_na = $&ix_na"
echo "ih_na = $&ih_na"
echo "ib_na = $&ib_na"
echo "ratio_x_h = $&ratio_x_h"
echo "vth0_mv = $&vth0_mv"
echo "vth15_mv = $&vth15_mv"
echo "n0_units = $&n0_units"
echo "dac_gain_kohm = $&dac_gain_kohm"
echo "ramp_gain = $&ramp_gain"
.endc
.end
