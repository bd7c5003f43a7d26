settle: first stage loaded by the second, full-scale residue steps from reset with and without a DAC step

.include $ROOT/spice/stage.sp

.param vref_half=0.25 vcm_level=0.85 vin_diff=0.2 force_level={vdd} force_high=0 force_low={vdd}
.param t_first=69.43n t_start=71.43n t_sample=140.86n t_early=139.86n t_amplify=142.86n edge=0.3n

vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd iref 10u

vcm_source vcm_ideal 0 {vcm_level}
rcm vcm_ideal vcm 50
vrefp_source vrefp_ideal 0 {vcm_level+vref_half}
rrefp vrefp_ideal vrefp 50
vrefn_source vrefn_ideal 0 {vcm_level-vref_half}
rrefn vrefn_ideal vrefn 50

* first run: 0.2 V, the edge of the d = 0 region with the largest comparator offset, so d = 0 is forced
* and the residue is the largest without a DAC step. The next runs put a full-scale 0.5 V either way, the
* comparators decide d = +1 or -1, and the stage logic switches cs to a reference, which droops
vinp_source inp_ideal 0 {vcm_level+vin_diff/2}
rinp inp_ideal inp 50
vinn_source inn_ideal 0 {vcm_level-vin_diff/2}
rinn inn_ideal inn 50

* phases: both stages sample at t = 0, stage 2 amplifies once while stage 1 samples,
* then ph2 is held
vph1 ph1_ideal 0 pwl(0 {vdd} {t_sample} {vdd} {t_sample+edge} 0)
rph1 ph1_ideal ph1 50
vph1_b ph1_b_ideal 0 pwl(0 0 {t_sample} 0 {t_sample+edge} {vdd})
rph1_b ph1_b_ideal ph1_b 50
vph1e ph1e_ideal 0 pwl(0 {vdd} {t_early} {vdd} {t_early+edge} 0)
rph1e ph1e_ideal ph1e 50
vph1e_b ph1e_b_ideal 0 pwl(0 0 {t_early} 0 {t_early+edge} {vdd})
rph1e_b ph1e_b_ideal ph1e_b 50
vph2 ph2_ideal 0 pwl(0 0 {t_amplify} 0 {t_amplify+edge} {vdd})
rph2 ph2_ideal ph2 50
vph2_b ph2_b_ideal 0 pwl(0 {vdd} {t_amplify} {vdd} {t_amplify+edge} 0)
rph2_b ph2_b_ideal ph2_b 50

vsample2 sample2_ideal 0 pwl(0 {vdd} {t_first} {vdd} {t_first+edge} 0 {t_amplify} 0 {t_amplify+edge} {vdd})
rsample2 sample2_ideal sample2 50
vsample2_b sample2_b_ideal 0 pwl(0 0 {t_first} 0 {t_first+edge} {vdd} {t_amplify} {vdd} {t_amplify+edge} 0)
rsample2_b sample2_b_ideal sample2_b 50
vearly2 early2_ideal 0 pwl(0 {vdd} {t_first-1n} {vdd} {t_first-1n+edge} 0 {t_amplify} 0 {t_amplify+edge} {vdd})
rearly2 early2_ideal early2 50
vearly2_b early2_b_ideal 0 pwl(0 0 {t_first-1n} 0 {t_first-1n+edge} {vdd} {t_amplify} {vdd} {t_amplify+edge} 0)
rearly2_b early2_b_ideal early2_b 50
vamplify2 amplify2_ideal 0 pwl(0 0 {t_start} 0 {t_start+edge} {vdd} {t_sample} {vdd} {t_sample+edge} 0)
ramplify2 amplify2_ideal amplify2 50
vamplify2_b amplify2_b_ideal 0 pwl(0 {vdd} {t_start} {vdd} {t_start+edge} 0 {t_sample} 0 {t_sample+edge} {vdd})
ramplify2_b amplify2_b_ideal amplify2_b 50

vhigh high_ideal 0 {vdd}
rhigh high_ideal high 50
rlow low 0 50
vforce_en force_en_ideal 0 {force_level}
rforce_en force_en_ideal force_en 50
vforce_dh force_dh_ideal 0 {force_high}
rforce_dh force_dh_ideal force_dh 50
vforce_dl force_dl_ideal 0 {force_low}
rforce_dl force_dl_ideal force_dl 50

xladder vrefp vrefn vcm vcalh t75p t75n vcall vss ref_ladder
xbias iref vcmi vbp vbpc vbnc vbnt vcm vdd vss bias

* stage 1 with its comparators and logic: samples on ph1, latches its decision as ph1e falls, amplifies on ph2
xdut inp inn outp outn vrefp vrefn vcm vcalh t75p t75n vcall vcmi vbp vbpc vbnc vbnt
+ ph1 ph1_b ph1e ph1e_b ph2 ph2_b force_en force_dh force_dl low low hi1 lo1 vdd vss stage

* stage 2 samples the residue of stage 1
xload outp outn loadp loadn loadp loadn vrefp vrefn vcm vcalh vcall vcmi vbp vbpc vbnc vbnt
+ sample2 sample2_b early2 early2_b amplify2 amplify2_b sample2 sample2_b low high low high low high low high amplify2 amplify2_b
+ vdd vss mdac_core

* comparators of the next stage, held in reset while it samples
xhi outp outn t75p t75n low hi hi_b vdd vss comparator
xlo outp outn t75n t75p low lo lo_b vdd vss comparator

.control
save v(outp) v(outn) v(vrefp) v(vrefn)
set wr_singlescale
set wr_vecnames
option numdgt=8
* a 0.2 ns step limit took a third of the iterations of 0.05 ns at tt and read 14.18 against 14.24 ns
* for d = 0 (14.26 ns at reltol 1e-4, trtol 1)
tran 0.02n 470n 0 0.2n
wrdata settle.txt v(outp) v(outn) v(vrefp) v(vrefn)

alterparam vin_diff=0.5
alterparam force_level=0
reset
tran 0.02n 470n 0 0.2n
wrdata settle_up.txt v(outp) v(outn) v(vrefp) v(vrefn)

alterparam vin_diff=-0.5
reset
tran 0.02n 470n 0 0.2n
wrdata settle_down.txt v(outp) v(outn) v(vrefp) v(vrefn)
.endc

.end
