yield_iref: reference copies, the ratio I_X/I_H of each

Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 10

* every output held at its load's diode level, as in scale_blocks
Bdiode vdd_diode 0 v=v(vdd) - 0.4

* copies
xref0 vdd 0 ix0 ih0 ib0 ic0 ready0 iref
Vix0 vdd_diode ix0 0
Vih0 vdd_diode ih0 0
Vib0 vdd_diode ib0 0
Vic0 vdd_diode ic0 0
Cready0 ready0 0 5f
xref1 vdd 0 ix1 ih1 ib1 ic1 ready1 iref
Vix1 vdd_diode ix1 0
Vih1 vdd_diode ih1 0
Vib1 vdd_diode ib1 0
Vic1 vdd_diode ic1 0
Cready1 ready1 0 5f
xref2 vdd 0 ix2 ih2 ib2 ic2 ready2 iref
Vix2 vdd_diode ix2 0
Vih2 vdd_diode ih2 0
Vib2 vdd_diode ib2 0
Vic2 vdd_diode ic2 0
Cready2 ready2 0 5f
xref3 vdd 0 ix3 ih3 ib3 ic3 ready3 iref
Vix3 vdd_diode ix3 0
Vih3 vdd_diode ih3 0
Vib3 vdd_diode ib3 0
Vic3 vdd_diode ic3 0
Cready3 ready3 0 5f
xref4 vdd 0 ix4 ih4 ib4 ic4 ready4 iref
Vix4 vdd_diode ix4 0
Vih4 vdd_diode ih4 0
Vib4 vdd_diode ib4 0
Vic4 vdd_diode ic4 0
Cready4 ready4 0 5f
xref5 vdd 0 ix5 ih5 ib5 ic5 ready5 iref
Vix5 vdd_diode ix5 0
Vih5 vdd_diode ih5 0
Vib5 vdd_diode ib5 0
Vic5 vdd_diode ic5 0
Cready5 ready5 0 5f
xref6 vdd 0 ix6 ih6 ib6 ic6 ready6 iref
Vix6 vdd_diode ix6 0
Vih6 vdd_diode ih6 0
Vib6 vdd_diode ib6 0
Vic6 vdd_diode ic6 0
Cready6 ready6 0 5f
xref7 vdd 0 ix7 ih7 ib7 ic7 ready7 iref
Vix7 vdd_diode ix7 0
Vih7 vdd_diode ih7 0
Vib7 vdd_diode ib7 0
Vic7 vdd_diode ic7 0
Cready7 ready7 0 5f
xref8 vdd 0 ix8 ih8 ib8 ic8 ready8 iref
Vix8 vdd_diode ix8 0
Vih8 vdd_diode ih8 0
Vib8 vdd_diode ib8 0
Vic8 vdd_diode ic8 0
Cready8 ready8 0 5f
xref9 vdd 0 ix9 ih9 ib9 ic9 ready9 iref
Vix9 vdd_diode ix9 0
Vih9 vdd_diode ih9 0
Vib9 vdd_diode ib9 0
Vic9 vdd_diode ic9 0
Cready9 ready9 0 5f
xref10 vdd 0 ix10 ih10 ib10 ic10 ready10 iref
Vix10 vdd_diode ix10 0
Vih10 vdd_diode ih10 0
Vib10 vdd_diode ib10 0
Vic10 vdd_diode ic10 0
Cready10 ready10 0 5f
xref11 vdd 0 ix11 ih11 ib11 ic11 ready11 iref
Vix11 vdd_diode ix11 0
Vih11 vdd_diode ih11 0
Vib11 vdd_diode ib11 0
Vic11 vdd_diode ic11 0
Cready11 ready11 0 5f

.option method=gear
.save i(vix0) i(vih0) i(vix1) i(vih1) i(vix2) i(vih2) i(vix3) i(vih3) i(vix4) i(vih4) i(vix5) i(vih5) i(vix6) i(vih6) i(vix7) i(vih7) i(vix8) i(vih8) i(vix9) i(vih9) i(vix10) i(vih10) i(vix11) i(vih11)

.control
set num_threads=1
tran 100n 60u uic
meas tran ix0 avg i(vix0) from=50u to=59u
meas tran ih0 avg i(vih0) from=50u to=59u
let ratio0 = ix0 / ih0
echo "ratio_x_h_0 = $&ratio0"
meas tran ix1 avg i(vix1) from=50u to=59u
meas tran ih1 avg i(vih1) from=50u to=59u
let ratio1 = ix1 / ih1
echo "ratio_x_h_1 = $&ratio1"
meas tran ix2 avg i(vix2) from=50u to=59u
meas tran ih2 avg i(vih2) from=50u to=59u
let ratio2 = ix2 / ih2
echo "ratio_x_h_2 = $&ratio2"
meas tran ix3 avg i(vix3) from=50u to=59u
meas tran ih3 avg i(vih3) from=50u to=59u
let ratio3 = ix3 / ih3
echo "ratio_x_h_3 = $&ratio3"
meas tran ix4 avg i(vix4) from=50u to=59u
meas tran ih4 avg i(vih4) from=50u to=59u
let ratio4 = ix4 / ih4
echo "ratio_x_h_4 = $&ratio4"
meas tran ix5 avg i(vix5) from=50u to=59u
meas tran ih5 avg i(vih5) from=50u to=59u
let ratio5 = ix5 / ih5
echo "ratio_x_h_5 = $&ratio5"
meas tran ix6 avg i(vix6) from=50u to=59u
meas tran ih6 avg i(vih6) from=50u to=59u
let ratio6 = ix6 / ih6
echo "ratio_x_h_6 = $&ratio6"
meas tran ix7 avg i(vix7) from=50u to=59u
meas tran ih7 avg i(vih7) from=50u to=59u
let ratio7 = ix7 / ih7
echo "ratio_x_h_7 = $&ratio7"
meas tran ix8 avg i(vix8) from=50u to=59u
meas tran ih8 avg i(vih8) from=50u to=59u
let ratio8 = ix8 / ih8
echo "ratio_x_h_8 = $&ratio8"
meas tran ix9 avg i(vix9) from=50u to=59u
meas tran ih9 avg i(vih9) from=50u to=59u
let ratio9 = ix9 / ih9
echo "ratio_x_h_9 = $&ratio9"
meas tran ix10 avg i(vix10) from=50u to=59u
meas tran ih10 avg i(vih10) from=50u to=59u
let ratio10 = ix10 / ih10
echo "ratio_x_h_10 = $&ratio10"
meas tran ix11 avg i(vix11) from=50u to=59u
meas tran ih11 avg i(vih11) from=50u to=59u
let ratio11 = ix11 / ih11
echo "ratio_x_h_11 = $&ratio11"
.endc
.end
