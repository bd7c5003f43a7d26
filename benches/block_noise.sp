* model bench: stage 1 held in its amplify phase with d = 0, loaded by stage 2 sampling, for .noise,
* the OTA's gain and the summing-node capacitance; expects .param vdd

.param vref_half=0.25 vcm_level=0.85

vsupply vdd 0 {vdd}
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

xladder vrefp vrefn vcm vcalh t75p t75n vcall 0 ref_ladder
xbias iref vcmi vbp vbpc vbnc vbnt vcm vdd 0 bias

vin_source in_ideal 0 dc {vcm_level} ac 1
rinp in_ideal inp 50
rinn in_ideal inn 50
xdut inp inn oap oan outp outn vrefp vrefn vcm vcalh vcall vcmi vbp vbpc vbnc vbnt
+ low high low high high low low high
+ low high low high low high low high high low vdd 0 mdac_core

* operating point: the summing nodes sit near vcmi, and a weak dc feedback holds the OTA offset of
* a mismatch sample to 11 times itself at the outputs. They are noiseless, because the stage has no
* such path. Switch leakage of a few pA rules out larger values
rfeedback_p outp xdut.sump 10g noisy=0
rfeedback_n outn xdut.sumn 10g noisy=0
rsump xdut.sump vcmi 1g noisy=0
rsumn xdut.sumn vcmi 1g noisy=0

iinject_p 0 xdut.sump dc 0 ac 0
iinject_n 0 xdut.sumn dc 0 ac 0
vprobe_p outp oap dc 0 ac 0
vprobe_n outn oan dc 0 ac 0
iprobe_p 0 outp dc 0 ac 0
iprobe_n 0 outn dc 0 ac 0

xload outp outn loadap loadan loadap loadan vrefp vrefn vcm vcalh vcall vcmi vbp vbpc vbnc vbnt
+ high low high low low high high low low high
+ low high low high low high low high vdd 0 mdac_core
rload_sump xload.sump vcmi 1g noisy=0
rload_sumn xload.sumn vcmi 1g noisy=0
xwire outp outn 0 interstage_wire
xhi outp outn t75p t75n low hi hi_b vdd 0 comparator
xlo outp outn t75n t75p low lo lo_b vdd 0 comparator

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* integrated output noise, from the lowest bin of a 4096-point record up
noise v(outp,outn) vin_source dec 20 1k 10g
let noise_out = onoise_total
echo "noise_out_v = $&noise_out"

alter @vprobe_p[acmag] = 1
alter @vprobe_n[acmag] = -1
ac dec 10 1k 10meg
wrdata block_gain.txt v(oap) v(oan) v(xdut.sump) v(xdut.sumn)
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 1
alter @iprobe_n[acmag] = -1
ac dec 10 1k 10meg
wrdata block_feedback.txt v(outp) v(outn) v(xdut.sump) v(xdut.sumn)
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @iinject_p[acmag] = 1
alter @iinject_n[acmag] = -1
ac dec 10 1k 10meg
wrdata block_sum.txt v(outp) v(outn) v(xdut.sump) v(xdut.sumn)
.endc
