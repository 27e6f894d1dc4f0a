startup: reference currents and READY after a 10 us supply ramp from zero

* supply ramp through a small source resistance
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10

* reference, with its own supply pin metered
vref_supply vdd vdd_ref 0
xref vdd_ref 0 ix ih ib ic ready iref
Cready ready 0 5f

* real loads, idle between pulses: CODE 8, TRIM 7, RUN low, offset storage on
vix dac_bias ix 0
vih ramp_bias ih 0
vib comparator_bias ib 0
vic ceil_bias ic 0
xdac vdd 0 dac_bias code0 code1 code2 code3 vth dac
xramp vdd 0 ramp_bias trim0 trim1 trim2 trim3 run ramp ceil ceil_bias itimer ramp
xcmp vdd 0 comparator_bias ramp vth run az stop itimer comparator
Cstop stop 0 5f
Cceil ceil 0 5f

* static inputs follow the supply through 10k
rcode0 code0 0 10k
rcode1 code1 0 10k
rcode2 code2 0 10k
rcode3 code3 vdd 10k
rtrim0 trim0 vdd 10k
rtrim1 trim1 vdd 10k
rtrim2 trim2 vdd 10k
rtrim3 trim3 0 10k
rrun run 0 10k
raz az vdd 10k

* Gear integration: trapezoidal ringing on the metered bias nodes makes the
* recorded current alternate by several percent from step to step at the slow corner.
.option method=gear

.save i(vix) i(vih) i(vib) v(ready) v(vdd) i(vref_supply)

.control
set num_threads=1
tran 50n 300u uic
wrdata startup.dat i(vix) i(vih) i(vib) v(ready) v(vdd)
meas tran iref_supply avg i(vref_supply) from=250u to=300u
let iref_supply_na = iref_supply * 1e9
echo "iref_supply_na = $&iref_supply_na"
.endc

.end
