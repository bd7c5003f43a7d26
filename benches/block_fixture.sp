* block fixture of the model bench: stage 1 loaded by stage 2, with the bias, ladder and clock driver
* expects .param vdd, nets vinp and vinn, and stage 1's force lines fe1 fh1 fl1 ce1 cs1 driven around it

.param period=142.857n edge=0.3n gap=2n early=1n vcm_level=0.85 vref_half=0.25

vsupply vdd 0 {vdd}

vrefp_source vrefp_board 0 {vcm_level+vref_half}
vrefn_source vrefn_board 0 {vcm_level-vref_half}
vcm_source vcm_board 0 {vcm_level}
rrefp vrefp_board vrefp 50
rrefn vrefn_board vrefn 50
rvcm vcm_board vcm 50

iref_source vdd iref 10u

vph1 ph1_board 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-gap-edge} {period})
vph1e ph1e_board 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-gap-early-edge} {period})
vph2 ph2_board 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-gap-edge} {period})
vph2e ph2e_board 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-gap-early-edge} {period})
rph1 ph1_board ph1 50
rph1e ph1e_board ph1e 50
rph2 ph2_board ph2 50
rph2e ph2e_board ph2e 50

xclock ph1 ph1e ph2 ph2e p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b vdd 0 clock_driver
xbias iref vcmi vbp vbpc vbnc vbnt vcm vdd 0 bias
xladder vrefp vrefn vcm t125p t75p t75n t125n 0 ref_ladder

xs1 vinp vinn o1p o1n vrefp vrefn vcm t125p t75p t75n t125n vcmi vbp vbpc vbnc vbnt
+ p1 p1_b p1e p1e_b p2 p2_b fe1 fh1 fl1 ce1 cs1 h1 l1 vdd 0 stage

* stage 2: its core and comparators, which load stage 1 while they sample, amplifying with d = 0 and
* carrying the 240 fF a side that its own next stage would be. Its switches take their phases straight
* from the clock driver, as the ota and settle benches' next stage does, because its logic loads nothing
* of stage 1's and only adds time steps
vhigh high_board 0 {vdd}
rhigh high_board high 50
rlow low 0 50
xs2 o1p o1n o2p o2n o2p o2n vrefp vrefn vcm t125p t125n vcmi vbp vbpc vbnc vbnt
+ p2 p2_b p2e p2e_b p1 p1_b p2 p2_b low high low high low high low high p1 p1_b vdd 0 mdac_core
xhi2 o1p o1n t75p t75n p2e_b h2 h2_b vdd 0 comparator
xlo2 o1p o1n t75n t75p p2e_b l2 l2_b vdd 0 comparator
xwire2 o2p o2n 0 interstage_wire
xloadp o2p vcm sky130_fd_pr__cap_mim_m3_1 W=10.5 L=10.5 MF=1 m=1
xloadn o2n vcm sky130_fd_pr__cap_mim_m3_1 W=10.5 L=10.5 MF=1 m=1

.ic v(xs1.xcore.sump)=0.89 v(xs1.xcore.sumn)=0.89 v(xs2.sump)=0.89 v(xs2.sumn)=0.89
