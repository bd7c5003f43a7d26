review_force: stage 2 with force_d changed mid-amplify against the same settings changed while it samples

.include $ROOT/spice/stage.sp

.param period=142.857n edge=0.3n gap=2n early=1n vcm_level=0.85 vref_half=0.25
.param vin=0.15 first=3
.param inside_amplify=35n inside_sample={period/2+10n}
.param moment={inside_amplify}
.param stop={(first+4)*period}
.csparam stop=stop

vsupply vdd 0 {vdd}

* references through 50 ohm
vrefp_source vrefp_board 0 {vcm_level+vref_half}
vrefn_source vrefn_board 0 {vcm_level-vref_half}
vcm_source vcm_board 0 {vcm_level}
rrefp vrefp_board vrefp 50
rrefn vrefn_board vrefn 50
rvcm vcm_board vcm 50

iref_source vdd iref 10u

* phases as in the converter fixture
vph1 ph1_board 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-gap-edge} {period})
vph1e ph1e_board 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-gap-early-edge} {period})
vph2 ph2_board 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-gap-edge} {period})
vph2e ph2e_board 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-gap-early-edge} {period})
rph1 ph1_board ph1 50
rph1e ph1e_board ph1e 50
rph2 ph2_board ph2 50
rph2e ph2e_board ph2e 50

vinp_source inp_board 0 {vcm_level+vin/2}
vinn_source inn_board 0 {vcm_level-vin/2}
rinp inp_board inp 50
rinn inn_board inn 50

* d = 0 by force, then d = +1 for one conversion
vhigh high_board 0 {vdd}
rhigh high_board high 50
rlow low 0 50
vforce_dh force_dh_board 0 pwl(0 0 {first*period+moment} 0 {first*period+moment+edge} {vdd}
+ {(first+1)*period+moment} {vdd} {(first+1)*period+moment+edge} 0)
rforce_dh force_dh_board force_dh 50

xclock ph1 ph1e ph2 ph2e p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b vdd 0 clock_driver
xbias iref vcmi vbp vbpc vbnc vbnt vcm vdd 0 bias
xladder vrefp vrefn vcm t125p t75p t75n t125n 0 ref_ladder

xs2 inp inn o2p o2n vrefp vrefn vcm t125p t75p t75n t125n vcmi vbp vbpc vbnc vbnt
+ p2 p2_b p2e p2e_b p1 p1_b high force_dh high low low h2 l2 vdd 0 stage

* stage 3 as the load: its core and comparators, amplifying with d = 0, with the phases straight from
* the clock driver, because its logic loads nothing of stage 2's
xs3 o2p o2n o3p o3n o3p o3n vrefp vrefn vcm t125p t125n vcmi vbp vbpc vbnc vbnt
+ p1 p1_b p1e p1e_b p2 p2_b p1 p1_b low high low high low high low high p2 p2_b vdd 0 mdac_core
xhi3 o2p o2n t75p t75n p1e_b h3 h3_b vdd 0 comparator
xlo3 o2p o2n t75n t75p p1e_b l3 l3_b vdd 0 comparator
xwire3 o3p o3n 0 interstage_wire

* the operating point leaves the summing nodes floating, so hold them near vcmi while it is solved
.ic v(xs2.xcore.sump)=0.89 v(xs2.xcore.sumn)=0.89 v(xs3.sump)=0.89 v(xs3.sumn)=0.89

* klu cut the run from 120 to 88 s at tt; its steps near edges are so short that the waveform needs
* 12 digits, and with 7 the error at tt read 0.05% instead of 0.0006%. Edges and the force change are
* breakpoints, so a 5 ns step limit resolves them too: at tt it took a third of the iterations of 0.2 ns
* and read 0.0035% (0.0002% at reltol 1e-4, trtol 1)
.options klu

.control
save v(o2p) v(o2n) v(p1e) v(force_dh)
set wr_singlescale
set wr_vecnames
option numdgt=12

tran 0.1n $&stop 0 5n
wrdata review_force_toggled.txt v(o2p) v(o2n) v(p1e) v(force_dh)

alterparam moment={inside_sample}
reset
tran 0.1n $&stop 0 5n
wrdata review_force_static.txt v(o2p) v(o2n) v(p1e) v(force_dh)
.endc

.end
