review_flash: stage 6 with d forced to 0 drives the flash, input stepped once a conversion

.include $ROOT/spice/stage.sp
.include $ROOT/spice/flash.sp

.param period=142.857n edge=0.3n gap=2n early=1n vcm_level=0.85 vref_half=0.25
.param first=-0.45 last=0.45 steps=18 warm=2 shift=10n
.param step={(last-first)/(steps-1)}
.param stop={(steps+warm+1)*period+40n}
.csparam stop=stop

.func up(k) {vcm_level+(first+k*step)/2}
.func down(k) {vcm_level-(first+k*step)/2}
.func change(k) {(k+warm)*period+shift}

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

* input staircase, each level changed during ph1 while stage 6 holds its sample
vinp_source inp_board 0 pwl(0 {up(0)}
+ {change(1)} {up(0)} {change(1)+edge} {up(1)} {change(2)} {up(1)} {change(2)+edge} {up(2)}
+ {change(3)} {up(2)} {change(3)+edge} {up(3)} {change(4)} {up(3)} {change(4)+edge} {up(4)}
+ {change(5)} {up(4)} {change(5)+edge} {up(5)} {change(6)} {up(5)} {change(6)+edge} {up(6)}
+ {change(7)} {up(6)} {change(7)+edge} {up(7)} {change(8)} {up(7)} {change(8)+edge} {up(8)}
+ {change(9)} {up(8)} {change(9)+edge} {up(9)} {change(10)} {up(9)} {change(10)+edge} {up(10)}
+ {change(11)} {up(10)} {change(11)+edge} {up(11)} {change(12)} {up(11)} {change(12)+edge} {up(12)}
+ {change(13)} {up(12)} {change(13)+edge} {up(13)} {change(14)} {up(13)} {change(14)+edge} {up(14)}
+ {change(15)} {up(14)} {change(15)+edge} {up(15)} {change(16)} {up(15)} {change(16)+edge} {up(16)}
+ {change(17)} {up(16)} {change(17)+edge} {up(17)})
vinn_source inn_board 0 pwl(0 {down(0)}
+ {change(1)} {down(0)} {change(1)+edge} {down(1)} {change(2)} {down(1)} {change(2)+edge} {down(2)}
+ {change(3)} {down(2)} {change(3)+edge} {down(3)} {change(4)} {down(3)} {change(4)+edge} {down(4)}
+ {change(5)} {down(4)} {change(5)+edge} {down(5)} {change(6)} {down(5)} {change(6)+edge} {down(6)}
+ {change(7)} {down(6)} {change(7)+edge} {down(7)} {change(8)} {down(7)} {change(8)+edge} {down(8)}
+ {change(9)} {down(8)} {change(9)+edge} {down(9)} {change(10)} {down(9)} {change(10)+edge} {down(10)}
+ {change(11)} {down(10)} {change(11)+edge} {down(11)} {change(12)} {down(11)} {change(12)+edge} {down(12)}
+ {change(13)} {down(12)} {change(13)+edge} {down(13)} {change(14)} {down(13)} {change(14)+edge} {down(14)}
+ {change(15)} {down(14)} {change(15)+edge} {down(15)} {change(16)} {down(15)} {change(16)+edge} {down(16)}
+ {change(17)} {down(16)} {change(17)+edge} {down(17)})
rinp inp_board inp 50
rinn inn_board inn 50

* force d = 0 (hi low, lo high), no calibration
vhigh high_board 0 {vdd}
rforce_en high_board force_en 50
rforce_dl high_board force_dl 50
rforce_dh force_dh 0 50
rcal_en cal_en 0 50
rcal_sign cal_sign 0 50

xclock ph1 ph1e ph2 ph2e p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b vdd 0 clock_driver
xbias iref vcmi vbp vbpc vbnc vbnt vcm vdd 0 bias
xladder vrefp vrefn vcm t125p t75p t75n t125n 0 ref_ladder

xs6 inp inn o6p o6n vrefp vrefn vcm t125p t75p t75n t125n vcmi vbp vbpc vbnc vbnt
+ p2 p2_b p2e p2e_b p1 p1_b force_en force_dh force_dl cal_en cal_sign h6 l6 vdd 0 stage

xflash o6p o6n t125p t125n vcm p1e_b f2 f1 f0 vdd 0 flash

* the operating point leaves the summing nodes floating, so hold them near vcmi while it is solved
.ic v(xs6.xcore.sump)=0.89 v(xs6.xcore.sumn)=0.89

* klu with a 1 ns step limit, as in the chain bench
.options klu

.control
save v(inp) v(inn) v(o6p) v(o6n) v(p1e) v(p2e) v(f2) v(f1) v(f0)
tran 0.1n $&stop 0 1n
set wr_singlescale
set wr_vecnames
* klu takes steps down to 0.1 ps near edges, which 7 digits print as equal times
option numdgt=12
wrdata review_flash.txt v(inp) v(inn) v(o6p) v(o6n) v(p1e) v(p2e) v(f2) v(f1) v(f0)
.endc

.end
