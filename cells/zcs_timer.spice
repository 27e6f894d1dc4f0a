* zcs_timer: the timer macro, joining the leaf blocks

.subckt zcs_timer VDD VSS VOUT VSW PGATE PHASE CODE0 CODE1 CODE2 CODE3
+ TRIM0 TRIM1 TRIM2 TRIM3 PMOS_ON EARLY READY

* reference and its current outputs
xiref VDD VSS ix_dac ih_ramp ib_cmp ib_ceil READY iref

* threshold and ramp
xdac VDD VSS ix_dac CODE0 CODE1 CODE2 CODE3 vth dac
xramp VDD VSS ih_ramp TRIM0 TRIM1 TRIM2 TRIM3 run ramp ceil ib_ceil itimer ramp

* pulse end
xcmp VDD VSS ib_cmp ramp vth run PHASE stop itimer comparator
xctl VDD VSS PHASE READY stop ceil run PMOS_ON pulse_control

* polarity at turn-off
xlatch VDD VSS VSW VOUT PGATE EARLY zcs_latch

.ends zcs_timer
