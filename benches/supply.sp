zcs timer supply current at code 15 over three 40 us cycles
.include $ROOT/cells/zcs_timer.spice
.include $ROOT/benches/supply_stimulus.inc

xtimer vdd 0 vout vsw pgate phase code0 code1 code2 code3 trim0 trim1 trim2 trim3 pmos_on early ready zcs_timer

.option method=gear trtol=1 reltol=1e-4
.save v(pmos_on) v(ready) i(Vsupply)
.control
set num_threads=1
tran 5n 200u 0 100n uic
meas tran supply_avg avg i(Vsupply) from=80u to=200u
meas tran ready_end find v(ready) at=200u
meas tran pulse_on when v(pmos_on)=0.4 rise=3
let idd_analog = -supply_avg * 1e6
* The search logic is RTL here. Its routed cells drew 4.6 nA at tt and 0.8 V over the same
* PHASE cycles in the search_cells testbench, which needs the flow's netlist, so the figure
* is added by hand.
let idd_total = idd_analog + 0.0046
echo "idd_analog_ua = $&idd_analog"
echo "idd_logic_ua = 0.0046"
echo "idd_avg_ua = $&idd_total"
.endc
.end
