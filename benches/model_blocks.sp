model_blocks: threshold at each CODE and ramp slope at each TRIM, for the model's fit

* The reference, DAC, ramp and comparator as the timer joins them, with RUN and PHASE
* from bench sources in place of pulse_control. Window k, 12 us from 60 us, holds CODE k
* and TRIM k. The threshold is read at its end and the ramp runs for 2.5 us from 8 us in.
xiref vdd 0 ix_dac ih_ramp ib_cmp ib_ceil ready iref
xdac vdd 0 ix_dac code0 code1 code2 code3 vth dac
xramp vdd 0 ih_ramp trim0 trim1 trim2 trim3 run ramp ceil ib_ceil itimer ramp
xcmp vdd 0 ib_cmp ramp vth run phase stop itimer comparator
Cstop stop 0 5f

* supply from zero, so that the reference starts as on silicon
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 10

* PHASE low, so that the comparator stores nothing
Vphase phase 0 0

* CODE and TRIM count up together, one step at each window start
Vbit0 bit0_source 0 pulse(0 {vdd} 72u 5n 5n 12u 24u)
Vbit1 bit1_source 0 pulse(0 {vdd} 84u 5n 5n 24u 48u)
Vbit2 bit2_source 0 pulse(0 {vdd} 108u 5n 5n 48u 96u)
Vbit3 bit3_source 0 pulse(0 {vdd} 156u 5n 5n 96u 192u)
Rcode0 bit0_source code0 10k
Rcode1 bit1_source code1 10k
Rcode2 bit2_source code2 10k
Rcode3 bit3_source code3 10k
Rtrim0 bit0_source trim0 10k
Rtrim1 bit1_source trim1 10k
Rtrim2 bit2_source trim2 10k
Rtrim3 bit3_source trim3 10k

* RUN for 2.5 us, 8 us into each window
Vrun run_source 0 pulse(0 {vdd} 68u 5n 5n 2.5u 12u)
Rrun run_source run 1k

.option method=gear reltol=1e-4
.save v(vth) v(ramp) v(ready)

.control
set num_threads=1
tran 10n 252u 0 50n uic
wrdata blocks.dat v(vth) v(ramp) v(ready)
.endc
.end
