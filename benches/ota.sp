ota: mdac_core in the amplify phase, loop gain by Tian's method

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

* static controls through 50 ohm drivers
vhigh high_ideal 0 {vdd}
rhigh high_ideal high 50
rlow low 0 50

xladder vrefp vrefn vcm vcalh t75p t75n vcall vss ref_ladder
xbias iref vcmi vbp vbpc vbnc vbnt vcm vdd vss bias

* stage under test: amplify, d = 0
vin_source in_ideal 0 {vcm_level}
rinp in_ideal inp 50
rinn in_ideal inn 50
xdut inp inn oap oan outp outn vrefp vrefn vcm vcalh vcall vcmi vbp vbpc vbnc vbnt
+ low high low high high low low high low high low high low high low high high low vdd vss mdac_core

* summing-node operating point in the amplify phase
rsump xdut.sump vcmi 1g
rsumn xdut.sumn vcmi 1g

* loop breaks between the ota drains and the residue net
vprobe_p outp oap dc 0 ac 0
vprobe_n outn oan dc 0 ac 0
iprobe_p 0 outp dc 0 ac 0
iprobe_n 0 outn dc 0 ac 0

* next stage sampling the residue
xload outp outn loadap loadan loadap loadan vrefp vrefn vcm vcalh vcall vcmi vbp vbpc vbnc vbnt
+ high low high low low high high low low high low high low high low high low high vdd vss mdac_core

xwire outp outn vss interstage_wire

* comparators of the next stage, held in reset while it samples
xhi outp outn t75p t75n low hi hi_b vdd vss comparator
xlo outp outn t75n t75p low lo lo_b vdd vss comparator

.control
save v(outp) v(outn) v(oap) v(oan) v(xdut.sump) v(xdut.sumn) v(vcmi) i(vprobe_p) i(vprobe_n)
op
let vsum = (v(xdut.sump) + v(xdut.sumn)) / 2
let vout = (v(outp) + v(outn)) / 2
echo "vsum_v = $&vsum"
echo "vcmi_v = $&v(vcmi)"
echo "vout_cm_v = $&vout"
let ota_current = (@m.xdut.x1.xm6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.x1.xm12.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.x1.xm18.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.x1.xm24.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.x1.xm30.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.x1.xm36.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.x1.xm42.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.x1.xm48.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
echo "ota_current_ua = $&ota_current"
let csum = @m.xdut.x1.xm28.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.x1.xm34.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.x1.xm40.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.x1.xm46.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[cdd] + 15e-15
let csum_ff = csum * 1e15
echo "csum_ff = $&csum_ff"

set wr_singlescale
set wr_vecnames
option numdgt=8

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
.endc

.end
