startup: bias and one mdac_core from a supply ramp, all nodes at 0 V

.param vref_half=0.25 vcm_level=0.85 ramp=1u

vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vground vss 0 0
iref vdd iref pwl(0 0 {ramp} 10u)

* bench references follow the supply ramp
vcm_source vcm_ideal 0 pwl(0 0 {ramp} {vcm_level})
rcm vcm_ideal vcm 50
vrefp_source vrefp_ideal 0 pwl(0 0 {ramp} {vcm_level+vref_half})
rrefp vrefp_ideal vrefp 50
vrefn_source vrefn_ideal 0 pwl(0 0 {ramp} {vcm_level-vref_half})
rrefn vrefn_ideal vrefn 50
vin_source in_ideal 0 pwl(0 0 {ramp} {vcm_level})
rinp in_ideal inp 50
rinn in_ideal inn 50

* sampling phase held, controls follow the supply
vhigh high_ideal 0 pwl(0 0 {ramp} {vdd})
rhigh high_ideal high 50
rlow low 0 50

xladder vrefp vrefn vcm vcalh t75p t75n vcall vss ref_ladder
xbias iref vcmi vbp vbpc vbnc vbnt vcm vdd vss bias

xdut inp inn outp outn outp outn vrefp vrefn vcm vcalh vcall vcmi vbp vbpc vbnc vbnt
+ high low high low low high high low low high low high low high low high low high vdd vss mdac_core

ccompp outp 0 10f
ccompn outn 0 10f

.control
save v(vbp) v(vbpc) v(vbnc) v(vcmi) v(outp) v(outn)
tran 1n 8u 0 5n uic
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata startup.txt v(vbp) v(vbpc) v(vbnc) v(vcmi) v(outp) v(outn)
.endc

.end
