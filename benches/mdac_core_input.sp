mdac_core_input: input capacitance of the core while it samples, each side

.param vref_half=0.25 vcm_level=0.85

vsupply vdd 0 {vdd}
vground vss 0 0

vcm_source vcm_ideal 0 {vcm_level}
rcm vcm_ideal vcm 50
vrefp_source vrefp_ideal 0 {vcm_level+vref_half}
rrefp vrefp_ideal vrefp 50
vrefn_source vrefn_ideal 0 {vcm_level-vref_half}
rrefn vrefn_ideal vrefn 50

* one side at a time carries the ac drive, through the 0 V probes
vinp_source inp_ideal 0 dc {vcm_level} ac 1
rinp inp_ideal inp_feed 50
vprobe_p inp_feed inp 0
vinn_source inn_ideal 0 dc {vcm_level} ac 0
rinn inn_ideal inn_feed 50
vprobe_n inn_feed inn 0

* sampling phase held: input, top-plate and output-reset switches closed
vhigh high_ideal 0 {vdd}
rhigh high_ideal high 50
rlow low 0 50

* the passive sampling network alone: the ota is held off and the top plates sit on vcm,
* because the top-plate switch holds the summing nodes whatever the ota does
rvbp vdd vbp 50
rvbpc vdd vbpc 50
rvbnc vbnc 0 50
rvbnt vbnt 0 50
rvcmi vcm vcmi 50
rvcalh vcm vcalh 50
rvcall vcm vcall 50

xdut inp inn outp outn outp outn vrefp vrefn vcm vcalh vcall vcmi vbp vbpc vbnc vbnt
+ high low high low low high high low low high low high low high low high low high vdd vss mdac_core

.control
save i(vprobe_p) i(vprobe_n) v(inp) v(inn)
ac lin 1 1e6 1e6
let cin_p = imag(i(vprobe_p) / v(inp)) / (2 * pi * 1e6) * 1e15
echo "cin_ff = $&cin_p"
alter vinp_source ac = 0
alter vinn_source ac = 1
ac lin 1 1e6 1e6
let cin_n = imag(i(vprobe_n) / v(inn)) / (2 * pi * 1e6) * 1e15
echo "cin_ff = $&cin_n"
.endc

.end
