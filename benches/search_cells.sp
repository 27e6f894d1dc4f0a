zcs_search routed cells: CODE steps and supply current over seven PHASE cycles
* The subcircuit is written from the flow's routed netlist by flow/to_spice.py.
.include $ROOT/build/flow/zcs_search.spice

* supply through its source resistance
Vsupply supply 0 PWL(0 0 2u {vdd})
Rsupply supply vdd 10

* reset released at 5 us, 5 ns edges through 1 kOhm
Vrst rst_source 0 PWL(0 0 5u 0 5.005u {vdd})
Rrst rst_source rst_n 1k

* READY up before the reset is released
Vready ready_source 0 PWL(0 0 3u 0 3.005u {vdd})
Rready ready_source ready 1k

* 25 kHz PHASE, rising at 10 us and every 40 us after, high for 15 us
Vphase phase_source 0 PULSE(0 {vdd} 10u 5n 5n 15u 40u)
Rphase phase_source phase 1k

* EARLY changes 2 us after a PHASE fall, as the latch does after a pulse.
* It is high at the first rise, which must be skipped, high at the next two,
* low at the three after, and high at the last.
Vearly early_source 0 PWL(0 0 2u {vdd} 107u {vdd} 107.005u 0 227u 0 227.005u {vdd})
Rearly early_source early 1k

* DAC switch gates
Ccode0 code0 0 20f
Ccode1 code1 0 20f
Ccode2 code2 0 20f
Ccode3 code3 0 20f

xsearch vdd 0 phase rst_n ready early code0 code1 code2 code3 zcs_search

.option method=gear reltol=1e-4
.save v(vdd) v(phase) v(code0) v(code1) v(code2) v(code3) i(Vsupply)
.control
set num_threads=1
tran 5n 285u 0 100n uic

* CODE before the first rise, then 10 us after each rise
compose checks values 8u 20u 60u 100u 140u 180u 220u 260u
compose expected values 8 8 9 10 9 8 7 8
let errors = 0
let index = 0
while index < 8
  let at = checks[index]
  meas tran rail find v(vdd) at=$&at
  meas tran bit0 find v(code0) at=$&at
  meas tran bit1 find v(code1) at=$&at
  meas tran bit2 find v(code2) at=$&at
  meas tran bit3 find v(code3) at=$&at
  let bits = vector(4)
  let bits[0] = bit0
  let bits[1] = bit1
  let bits[2] = bit2
  let bits[3] = bit3
  * a bit between 20% and 80% of the rail is neither level
  let code = 0
  let weight = 1
  let bit = 0
  while bit < 4
    if bits[bit] > 0.8 * rail
      let code = code + weight
    else
      if bits[bit] > 0.2 * rail
        let errors = errors + 1
      end
    end
    let weight = weight * 2
    let bit = bit + 1
  end
  if code ne expected[index]
    let errors = errors + 1
  end
  echo "code_check$&index = $&code"
  let index = index + 1
end
echo "code_errors = $&errors"

* PHASE rise to CODE at the third rise, where 9 becomes 10
let half = rail / 2
meas tran delay_bit0 trig v(phase) val=$&half td=89u rise=1 targ v(code0) val=$&half td=89u fall=1
meas tran delay_bit1 trig v(phase) val=$&half td=89u rise=1 targ v(code1) val=$&half td=89u rise=1
let delay = delay_bit0
if delay_bit1 > delay
  let delay = delay_bit1
end
let delay_ns = delay * 1e9
echo "code_delay_ns = $&delay_ns"

* six whole PHASE cycles after the first rise
meas tran supply_avg avg i(Vsupply) from=30u to=270u
let idd = -supply_avg * 1e6
echo "idd_avg_ua = $&idd"

* leakage alone, while PHASE is low and EARLY holds
meas tran supply_idle avg i(Vsupply) from=30u to=49u
let idd_idle = -supply_idle * 1e6
echo "idd_idle_ua = $&idd_idle"
.endc
.end
