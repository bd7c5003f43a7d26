* ota alone with its bias cell, dc gain against differential output swing
* ota_swing_CORNER.sp sets the models, .temp and vdd, then includes this

.include ../build/xschem/ota.spice
.include ../build/xschem/bias.spice

* tighter than the default, so the derivative of the sweep is clean
.option reltol=1e-4

vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd iref 10u
vcm_source vcm_ideal 0 0.85
rcm vcm_ideal vcm 50

xbias iref vcmi vbp vbpc vbnc vbnt vcm vdd vss bias

* differential input about in_cm, which .control puts at vcmi plus an offset
vin_cm in_cm 0 0.9
vin_p inp_ideal in_cm dc 0
ein_n inn_ideal in_cm inp_ideal in_cm -1
rinp inp_ideal inp 50
rinn inn_ideal inn 50

* outputs sensed directly, as mdac_core joins them one level up
xota inp inn oap oan oap oan vbp vbpc vbnc vbnt vdd vss ota

.control
option numdgt=8

op
set vcmi_level = $&v(vcmi)
echo "vcmi_v = $vcmi_level"

* summing nodes at vcmi, then 35 mV above it as in the converter
foreach shift 0 0.035
  let level = $vcmi_level + $shift
  alter vin_cm dc = $&level
  dc vin_p -2.5m 2.5m 5u
  let out = v(oap) - v(oan)
  let gain_db = db(deriv(out) / 2)
  * each side's share, from oap alone at either end of the swing
  let oap_db = db(deriv(v(oap)) / 2)
  let shift_mv = $shift * 1000
  echo "summing nodes at vcmi + $&shift_mv mV"
  meas dc peak_db max gain_db
  meas dc low_db find gain_db when out=-0.5
  meas dc high_db find gain_db when out=0.5
  meas dc low_02_db find gain_db when out=-0.4
  meas dc high_02_db find gain_db when out=0.4
  meas dc input_high find v-sweep when out=0.5
  meas dc high_side_db find oap_db when out=0.5
  meas dc low_side_db find oap_db when out=-0.5
  let worst = min(low_db, high_db)
  let worst_02 = min(low_02_db, high_02_db)
  echo "swing_gain_db = $&worst"
  echo "swing_gain_02_db = $&worst_02"

  * devices of the high output (oap, side inn) and the low output (oan, side inp)
  alter vin_p dc = $&input_high
  op
  echo "oap_v = $&v(oap) oan_v = $&v(oan) tail_v = $&v(xota.tail)"
  echo "load vsd $&@m.xota.xm25.msky130_fd_pr__pfet_01v8_lvt[vds] vdsat $&@m.xota.xm25.msky130_fd_pr__pfet_01v8_lvt[vdsat]"
  echo "pfet cascode vsd $&@m.xota.xm26.msky130_fd_pr__pfet_01v8_lvt[vds] vdsat $&@m.xota.xm26.msky130_fd_pr__pfet_01v8_lvt[vdsat]"
  echo "nfet cascode vds $&@m.xota.xm3.msky130_fd_pr__nfet_01v8_lvt[vds] vdsat $&@m.xota.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]"
  echo "input vds $&@m.xota.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] vdsat $&@m.xota.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]"
  echo "tail cascode vds $&@m.xota.xm5.msky130_fd_pr__nfet_01v8_lvt[vds] vdsat $&@m.xota.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]"
  echo "triode vds $&@m.xota.xm6.msky130_fd_pr__nfet_01v8_lvt[vds]"
  alter vin_p dc = 0
end
.endc
