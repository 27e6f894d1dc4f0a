yield_ramp: ramp mirror copies on their own bias sources, output and timer currents at six TRIM codes

* An operating point at each TRIM, because the mirror's gate would take tens of microseconds
* to settle after each step in a transient.
Vsupply vdd 0 {vdd}

* the sweep steps a selector through 0 to 5 for TRIM 0, 1, 2, 4, 8 and 15
Vselect select 0 0
Btrim0 trim0_source 0 v = (abs(v(select) - 1) < 0.5 || v(select) > 4.5) ? {vdd} : 0
Rtrim0 trim0_source trim0 10k
Btrim1 trim1_source 0 v = (abs(v(select) - 2) < 0.5 || v(select) > 4.5) ? {vdd} : 0
Rtrim1 trim1_source trim1 10k
Btrim2 trim2_source 0 v = (abs(v(select) - 3) < 0.5 || v(select) > 4.5) ? {vdd} : 0
Rtrim2 trim2_source trim2 10k
Btrim3 trim3_source 0 v = (abs(v(select) - 4) < 0.5 || v(select) > 4.5) ? {vdd} : 0
Rtrim3 trim3_source trim3 10k

* RUN high, RAMP and ITIMER held at 0.1 V, near the ramp's crossing and the timer's trip
Rrun run vdd 10k

* copies, the ceiling biased as in the timer
Ibias0 bias0 0 100n
Iceiling0 ceiling_bias0 0 25n
xramp0 vdd 0 bias0 trim0 trim1 trim2 trim3 run ramp0 ceil0 ceiling_bias0 timer0 ramp
Vramp0 ramp0 0 0.1
Vtimer0 timer0 0 0.1
Cceil0 ceil0 0 5f
Ibias1 bias1 0 100n
Iceiling1 ceiling_bias1 0 25n
xramp1 vdd 0 bias1 trim0 trim1 trim2 trim3 run ramp1 ceil1 ceiling_bias1 timer1 ramp
Vramp1 ramp1 0 0.1
Vtimer1 timer1 0 0.1
Cceil1 ceil1 0 5f
Ibias2 bias2 0 100n
Iceiling2 ceiling_bias2 0 25n
xramp2 vdd 0 bias2 trim0 trim1 trim2 trim3 run ramp2 ceil2 ceiling_bias2 timer2 ramp
Vramp2 ramp2 0 0.1
Vtimer2 timer2 0 0.1
Cceil2 ceil2 0 5f
Ibias3 bias3 0 100n
Iceiling3 ceiling_bias3 0 25n
xramp3 vdd 0 bias3 trim0 trim1 trim2 trim3 run ramp3 ceil3 ceiling_bias3 timer3 ramp
Vramp3 ramp3 0 0.1
Vtimer3 timer3 0 0.1
Cceil3 ceil3 0 5f
Ibias4 bias4 0 100n
Iceiling4 ceiling_bias4 0 25n
xramp4 vdd 0 bias4 trim0 trim1 trim2 trim3 run ramp4 ceil4 ceiling_bias4 timer4 ramp
Vramp4 ramp4 0 0.1
Vtimer4 timer4 0 0.1
Cceil4 ceil4 0 5f
Ibias5 bias5 0 100n
Iceiling5 ceiling_bias5 0 25n
xramp5 vdd 0 bias5 trim0 trim1 trim2 trim3 run ramp5 ceil5 ceiling_bias5 timer5 ramp
Vramp5 ramp5 0 0.1
Vtimer5 timer5 0 0.1
Cceil5 ceil5 0 5f
Ibias6 bias6 0 100n
Iceiling6 ceiling_bias6 0 25n
xramp6 vdd 0 bias6 trim0 trim1 trim2 trim3 run ramp6 ceil6 ceiling_bias6 timer6 ramp
Vramp6 ramp6 0 0.1
Vtimer6 timer6 0 0.1
Cceil6 ceil6 0 5f
Ibias7 bias7 0 100n
Iceiling7 ceiling_bias7 0 25n
xramp7 vdd 0 bias7 trim0 trim1 trim2 trim3 run ramp7 ceil7 ceiling_bias7 timer7 ramp
Vramp7 ramp7 0 0.1
Vtimer7 timer7 0 0.1
Cceil7 ceil7 0 5f
Ibias8 bias8 0 100n
Iceiling8 ceiling_bias8 0 25n
xramp8 vdd 0 bias8 trim0 trim1 trim2 trim3 run ramp8 ceil8 ceiling_bias8 timer8 ramp
Vramp8 ramp8 0 0.1
Vtimer8 timer8 0 0.1
Cceil8 ceil8 0 5f
Ibias9 bias9 0 100n
Iceiling9 ceiling_bias9 0 25n
xramp9 vdd 0 bias9 trim0 trim1 trim2 trim3 run ramp9 ceil9 ceiling_bias9 timer9 ramp
Vramp9 ramp9 0 0.1
Vtimer9 timer9 0 0.1
Cceil9 ceil9 0 5f
Ibias10 bias10 0 100n
Iceiling10 ceiling_bias10 0 25n
xramp10 vdd 0 bias10 trim0 trim1 trim2 trim3 run ramp10 ceil10 ceiling_bias10 timer10 ramp
Vramp10 ramp10 0 0.1
Vtimer10 timer10 0 0.1
Cceil10 ceil10 0 5f
Ibias11 bias11 0 100n
Iceiling11 ceiling_bias11 0 25n
xramp11 vdd 0 bias11 trim0 trim1 trim2 trim3 run ramp11 ceil11 ceiling_bias11 timer11 ramp
Vramp11 ramp11 0 0.1
Vtimer11 timer11 0 0.1
Cceil11 ceil11 0 5f

.control
set num_threads=1
dc vselect 0 5 1
wrdata ramp.dat i(vramp0) i(vtimer0) i(vramp1) i(vtimer1) i(vramp2) i(vtimer2) i(vramp3) i(vtimer3) i(vramp4) i(vtimer4) i(vramp5) i(vtimer5) i(vramp6) i(vtimer6) i(vramp7) i(vtimer7) i(vramp8) i(vtimer8) i(vramp9) i(vtimer9) i(vramp10) i(vtimer10) i(vramp11) i(vtimer11)
.endc
.end
