ota: mdac_core in the amplify and sampling phases, loop gain by Tian's method

.include $ROOT/spice/stage.sp

.param vref_half=0.25 vcm_level=0.85

vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd iref 10u

* only the ota draws dc current from the core's own supply
vcore_supply vdd vdd_core dc 0

vcm_source vcm_ideal 0 {vcm_level}
rcm vcm_ideal vcm 50
vrefp_source vrefp_ideal 0 {vcm_level+vref_half}
rrefp vrefp_ideal vrefp 50
vrefn_source vrefn_ideal 0 {vcm_level-vref_half}
rrefn vrefn_ideal vrefn 50

* static controls through 50 ohm drivers
vhigh high_ideal 0 {vdd}
rhigh high_ideal high 50
rlow low 0 50

* phase controls, switched between the analyses in .control
vamplify amplify_ideal 0 {vdd}
ramplify amplify_ideal amplify 50
vamplify_b amplify_b_ideal 0 0
ramplify_b amplify_b_ideal amplify_b 50
vnormal normal_ideal 0 {vdd}
rnormal normal_ideal normal 50
vnormal_b normal_b_ideal 0 0
rnormal_b normal_b_ideal normal_b 50
vcalibrate calibrate_ideal 0 0
rcalibrate calibrate_ideal calibrate 50
vcalibrate_b calibrate_b_ideal 0 {vdd}
rcalibrate_b calibrate_b_ideal calibrate_b 50
vzero zero_ideal 0 0
rzero zero_ideal zero 50
vzero_b zero_b_ideal 0 {vdd}
rzero_b zero_b_ideal zero_b 50

xladder vrefp vrefn vcm vcalh t75p t75n vcall vss ref_ladder
xbias iref vcmi vbp vbpc vbnc vbnt vcm vdd vss bias

* stage under test, d = 0 while it amplifies
vin_source in_ideal 0 {vcm_level}
rinp in_ideal inp 50
rinn in_ideal inn 50
xdut inp inn oap oan outp outn vrefp vrefn vcm vcalh vcall vcmi vbp vbpc vbnc vbnt
+ amplify_b amplify amplify_b amplify amplify amplify_b amplify_b amplify
+ low high low high low high low high amplify amplify_b vdd_core vss mdac_core

* summing-node operating point in the amplify phase
rsump xdut.sump vcmi 1g
rsumn xdut.sumn vcmi 1g

* summing-node capacitance by injection
iinject_p 0 xdut.sump dc 0 ac 0
iinject_n 0 xdut.sumn dc 0 ac 0

* loop breaks between the ota drains and the residue net
vprobe_p outp oap dc 0 ac 0
vprobe_n outn oan dc 0 ac 0
iprobe_p 0 outp dc 0 ac 0
iprobe_n 0 outn dc 0 ac 0

* next stage: samples the residue, or in calibration (sign 0) and in pass samples it on cf alone, cs on
* the ladder tap with the calibration load in, or on vcm through the dz gate
xload outp outn loadap loadan loadap loadan vrefp vrefn vcm vcalh vcall vcmi vbp vbpc vbnc vbnt
+ amplify amplify_b amplify amplify_b amplify_b amplify normal normal_b calibrate calibrate_b
+ low high low high low high zero zero_b vdd vss mdac_core

* operating point of the next stage's summing nodes while it amplifies
rload_sump xload.sump vcmi 1g
rload_sumn xload.sumn vcmi 1g

xwire outp outn vss interstage_wire

* comparators of the next stage, held in reset in every run; reset gave a smaller sampling-phase
* margin than a latch balanced at the operating point
xhi outp outn t75p t75n low hi hi_b vdd vss comparator
xlo outp outn t75n t75p low lo lo_b vdd vss comparator

.control
save v(vdd) v(outp) v(outn) v(oap) v(oan) v(xdut.sump) v(xdut.sumn) v(vcmi) i(vprobe_p) i(vprobe_n) i(vcore_supply)
op
let vsum = (v(xdut.sump) + v(xdut.sumn)) / 2
let vout = (v(outp) + v(outn)) / 2
let ota_current = i(vcore_supply) * 1e6
echo "vsum_v = $&vsum"
echo "vcmi_v = $&v(vcmi)"
echo "vout_cm_v = $&vout"
echo "ota_current_ua = $&ota_current"
let supply = v(vdd)
set supply = $&supply

set wr_singlescale
set wr_vecnames
option numdgt=8

* amplify phase, next stage sampling
alter @vprobe_p[acmag] = 1
alter @vprobe_n[acmag] = -1
ac dec 40 1k 10g
wrdata ota_dv.txt v(outp) v(outn) v(oap) v(oan) v(xdut.sump) v(xdut.sumn) i(vprobe_p) i(vprobe_n)

alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 1
alter @iprobe_n[acmag] = -1
ac dec 40 1k 10g
wrdata ota_di.txt v(outp) v(outn) v(xdut.sump) v(xdut.sumn) i(vprobe_p) i(vprobe_n)

alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @vprobe_p[acmag] = 1
alter @vprobe_n[acmag] = 1
ac dec 40 1k 10g
wrdata ota_cv.txt v(outp) v(outn) i(vprobe_p) i(vprobe_n)

alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 1
alter @iprobe_n[acmag] = 1
ac dec 40 1k 10g
wrdata ota_ci.txt v(outp) v(outn) i(vprobe_p) i(vprobe_n)

alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @iinject_p[acmag] = 1
alter @iinject_n[acmag] = -1
ac dec 40 1k 10g
wrdata ota_sum.txt v(outp) v(outn) v(xdut.sump) v(xdut.sumn)
alter @iinject_p[acmag] = 0
alter @iinject_n[acmag] = 0

* amplify phase, next stage in calibration sampling with cs on the ladder taps
alter @vnormal[dc] = 0
alter @vnormal_b[dc] = $supply
alter @vcalibrate[dc] = $supply
alter @vcalibrate_b[dc] = 0
alter @vprobe_p[acmag] = 1
alter @vprobe_n[acmag] = -1
ac dec 40 1k 10g
wrdata ota_cal_dv.txt v(outp) v(outn) i(vprobe_p) i(vprobe_n)

alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 1
alter @iprobe_n[acmag] = -1
ac dec 40 1k 10g
wrdata ota_cal_di.txt v(outp) v(outn) i(vprobe_p) i(vprobe_n)

alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @vprobe_p[acmag] = 1
alter @vprobe_n[acmag] = 1
ac dec 40 1k 10g
wrdata ota_cal_cv.txt v(outp) v(outn) i(vprobe_p) i(vprobe_n)

alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 1
alter @iprobe_n[acmag] = 1
ac dec 40 1k 10g
wrdata ota_cal_ci.txt v(outp) v(outn) i(vprobe_p) i(vprobe_n)
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0

* amplify phase, next stage in pass: cs on vcm, and the calibration load out
alter @vcalibrate[dc] = 0
alter @vcalibrate_b[dc] = $supply
alter @vzero[dc] = $supply
alter @vzero_b[dc] = 0
alter @vprobe_p[acmag] = 1
alter @vprobe_n[acmag] = -1
ac dec 40 1k 10g
wrdata ota_pass_dv.txt v(outp) v(outn) i(vprobe_p) i(vprobe_n)

alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 1
alter @iprobe_n[acmag] = -1
ac dec 40 1k 10g
wrdata ota_pass_di.txt v(outp) v(outn) i(vprobe_p) i(vprobe_n)
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0

* sampling phase: outputs shorted by the reset switch, next stage amplifying
alter @vamplify[dc] = 0
alter @vamplify_b[dc] = $supply
alter @vprobe_p[acmag] = 1
alter @vprobe_n[acmag] = 1
ac dec 40 1k 10g
wrdata ota_smp_cv.txt v(outp) v(outn) i(vprobe_p) i(vprobe_n)

alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 1
alter @iprobe_n[acmag] = 1
ac dec 40 1k 10g
wrdata ota_smp_ci.txt v(outp) v(outn) i(vprobe_p) i(vprobe_n)
.endc

.end
