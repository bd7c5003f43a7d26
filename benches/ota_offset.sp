ota_offset: input-referred offset of one stage's ota, amplify phase, dc feedback through the bias resistors

.include $ROOT/spice/stage.sp

.param vref_half=0.25 vcm_level=0.85

vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd iref 10u

vcm_source vcm_ideal 0 {vcm_level}
rcm vcm_ideal vcm 50
vrefp_source vrefp_ideal 0 {vcm_level+vref_half}
rrefp vrefp_ideal vrefp 50
vrefn_source vrefn_ideal 0 {vcm_level-vref_half}
rrefn vrefn_ideal vrefn 50

vhigh high_ideal 0 {vdd}
rhigh high_ideal high 50
rlow low 0 50

xladder vrefp vrefn vcm vcalh t75p t75n vcall vss ref_ladder
xbias iref vcmi vbp vbpc vbnc vbnt vcm vdd vss bias

* stage under test: amplify, d = 0
vin_source in_ideal 0 {vcm_level}
rinp in_ideal inp 50
rinn in_ideal inn 50
xdut inp inn outp outn outp outn vrefp vrefn vcm vcalh vcall vcmi vbp vbpc vbnc vbnt
+ low high low high high low low high low high low high low high low high high low vdd vss mdac_core

* equal resistors from each output and from vcmi close a dc loop of gain 2 that holds the
* summing nodes halfway between the output common mode and vcmi
rfeedback_p outp xdut.sump 1g
rfeedback_n outn xdut.sumn 1g
rsump xdut.sump probe_p 1g
rsumn xdut.sumn vcmi 1g
vprobe probe_p vcmi dc 0 ac 0

* next stage sampling the residue
xload outp outn loadap loadan loadap loadan vrefp vrefn vcm vcalh vcall vcmi vbp vbpc vbnc vbnt
+ high low high low low high high low low high low high low high low high low high vdd vss mdac_core

xwire outp outn vss interstage_wire

xhi outp outn t75p t75n low hi hi_b vdd vss comparator
xlo outp outn t75n t75p low lo lo_b vdd vss comparator

.control
save v(outp) v(outn) v(xdut.sump) v(xdut.sumn) v(vcmi)
op
let summing = v(xdut.sump) - v(xdut.sumn)
let output = v(outp) - v(outn)
let vsum = (v(xdut.sump) + v(xdut.sumn)) / 2
let vout = (v(outp) + v(outn)) / 2
echo "vsum_v = $&vsum"
echo "vcmi_v = $&v(vcmi)"
echo "vout_cm_v = $&vout"
set summing = $&summing
set output = $&output

* the loop leaves the outputs 2/A off balance, so the offset takes the dc gain from a
* small-signal run at 10 mHz, where the 1 gohm resistors still outweigh every capacitor
alter @vprobe[acmag] = 1
ac lin 1 10m 10m
let gain = -real((v(outp) - v(outn)) / (v(xdut.sump) - v(xdut.sumn)))
echo "ota_dc_gain = $&gain"
if gain > 10
  let offset = ($summing + $output / gain) * 1e3
  let output_offset = $output * 1e3
  echo "offset_mv = $&offset"
  echo "output_offset_mv = $&output_offset"
end
.endc

.end
