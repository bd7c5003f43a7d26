chain: output common mode of three stages against input common mode and forced decisions

.include $ROOT/spice/stage.sp

.param period=142.857n edge=0.3n gap=2n early=1n vcm_level=0.85 vref_half=0.25
.param start={2*period} stop={20*period}
.param cm_low=0.80 cm_high=0.92 vin_diff=0.187
.param block={start-period/4}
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

* three blocks of two periods repeat every six: (d1, d2, d3) = (0, 0, 0) at zero input, (+1, -1, +1)
* at +vin_diff and (-1, +1, -1) at -vin_diff. With 0.187 V the residues of stages 1 to 3 are about
* 0.25, 0.11 and 0.44 V, all inside the range, whereas d = +-1 at zero input would leave it.
* the input common mode is 0.80, 0.85 then 0.92 V for six periods each
vin_cm in_board 0 pwl(0 {cm_low} {block+6*period} {cm_low} {block+6*period+edge} {vcm_level}
+ {block+12*period} {vcm_level} {block+12*period+edge} {cm_high})
vin_up up_board in_board pulse(0 {vin_diff/2} {block+2*period} {edge} {edge} {2*period-edge} {6*period})
vin_down inp_board up_board pulse(0 {-vin_diff/2} {block+4*period} {edge} {edge} {2*period-edge} {6*period})
vinn_up upn_board in_board pulse(0 {-vin_diff/2} {block+2*period} {edge} {edge} {2*period-edge} {6*period})
vinn_down inn_board upn_board pulse(0 {vin_diff/2} {block+4*period} {edge} {edge} {2*period-edge} {6*period})
rinp inp_board inp 50
rinn inn_board inn 50

* a stage latches its force lines while it samples, so the lines of stage k move (k-1)/2 periods
* after the input, while that stage amplifies
vhigh high_board 0 {vdd}
rhigh high_board high 50
rlow low 0 50
vdh1 dh1_board 0 pulse(0 {vdd} {block+2*period} {edge} {edge} {2*period-edge} {6*period})
vdl1 dl1_board 0 pulse({vdd} 0 {block+4*period} {edge} {edge} {2*period-edge} {6*period})
vdh2 dh2_board 0 pulse(0 {vdd} {block+4.5*period} {edge} {edge} {2*period-edge} {6*period})
vdl2 dl2_board 0 pulse({vdd} 0 {block+2.5*period} {edge} {edge} {2*period-edge} {6*period})
vdh3 dh3_board 0 pulse(0 {vdd} {block+3*period} {edge} {edge} {2*period-edge} {6*period})
vdl3 dl3_board 0 pulse({vdd} 0 {block+5*period} {edge} {edge} {2*period-edge} {6*period})
rdh1 dh1_board dh1 50
rdl1 dl1_board dl1 50
rdh2 dh2_board dh2 50
rdl2 dl2_board dl2 50
rdh3 dh3_board dh3 50
rdl3 dl3_board dl3 50

xclock ph1 ph1e ph2 ph2e p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b vdd 0 clock_driver
xbias iref vcmi vbp vbpc vbnc vbnt vcm vdd 0 bias
xladder vrefp vrefn vcm t125p t75p t75n t125n 0 ref_ladder

xs1 inp inn o1p o1n vrefp vrefn vcm t125p t75p t75n t125n vcmi vbp vbpc vbnc vbnt
+ p1 p1_b p1e p1e_b p2 p2_b high dh1 dl1 low low h1 l1 vdd 0 stage
xs2 o1p o1n o2p o2n vrefp vrefn vcm t125p t75p t75n t125n vcmi vbp vbpc vbnc vbnt
+ p2 p2_b p2e p2e_b p1 p1_b high dh2 dl2 low low h2 l2 vdd 0 stage
xs3 o2p o2n o3p o3n vrefp vrefn vcm t125p t75p t75n t125n vcmi vbp vbpc vbnc vbnt
+ p1 p1_b p1e p1e_b p2 p2_b high dh3 dl3 low low h3 l3 vdd 0 stage

* stage 4 as the load: its core and comparators, amplifying with d = 0, with the phases straight from
* the clock driver, because its logic loads nothing of stage 3's
xs4 o3p o3n o4p o4n o4p o4n vrefp vrefn vcm t125p t125n vcmi vbp vbpc vbnc vbnt
+ p2 p2_b p2e p2e_b p1 p1_b p2 p2_b low high low high low high low high p1 p1_b vdd 0 mdac_core
xhi4 o3p o3n t75p t75n p2e_b h4 h4_b vdd 0 comparator
xlo4 o3p o3n t75n t75p p2e_b l4 l4_b vdd 0 comparator
xwire4 o4p o4n 0 interstage_wire

* the operating point leaves the summing nodes floating, so hold them near vcmi while it is solved
.ic v(xs1.xcore.sump)=0.89 v(xs1.xcore.sumn)=0.89 v(xs2.xcore.sump)=0.89 v(xs2.xcore.sumn)=0.89
.ic v(xs3.xcore.sump)=0.89 v(xs3.xcore.sumn)=0.89 v(xs4.sump)=0.89 v(xs4.sumn)=0.89

* the common mode is read where the outputs have settled, so the step limit is the converter's 5 ns; at tt it
* took 23% fewer iterations than 1 ns, and cm_error moved from 11.08 to 11.07 mV (11.10 mV at reltol 1e-4, trtol 1)
.options klu

.control
save v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(ph1e) v(ph2e)
tran 0.1n $&stop 0 5n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata chain.txt v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(ph1e) v(ph2e)
.endc

.end
