* one 1.5-bit pipeline stage: mdac core, two comparators and the stage logic

* route from one stage's outputs to the next stage's inputs, which extraction of the core does not see
.subckt interstage_wire outp outn vss
cwirep outp vss 20f
cwiren outn vss 20f
.ends

.subckt stage inp inn outp outn vrefp vrefn vcm t125p t75p t75n t125n vcmi vbp vbpc vbnc vbnt
+ smp smp_b top top_b amp amp_b force_en force_dh force_dl cal_en cal_sign hi lo vdd vss

* oap-outp and oan-outn are one net here; the core keeps them apart for the loop probes
xcore inp inn outp outn outp outn vrefp vrefn vcm t125p t125n vcmi vbp vbpc vbnc vbnt
+ smp smp_b top top_b amp amp_b smpi smpi_b scp scp_b scn scn_b dp dp_b dn dn_b dz dz_b vdd vss mdac_core
xwire outp outn vss interstage_wire

* thresholds at +-0.30 Vref, latched as the top plates open
xhi inp inn t75p t75n top_b hi hi_b vdd vss comparator
xlo inp inn t75n t75p top_b lo lo_b vdd vss comparator

xlogic smp smp_b amp hi lo force_en force_dh force_dl cal_en cal_sign
+ smpi smpi_b scp scp_b scn scn_b dp dp_b dn dn_b dz dz_b vdd vss stage_logic

.ends
