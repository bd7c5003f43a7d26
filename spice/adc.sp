* the whole converter: six stages, flash, bias, reference ladder and clock driver
* .include stage.sp and flash.sp before this file

.subckt adc vinp vinn vrefp vrefn vcm iref ph1 ph1e ph2 ph2e
+ h1 l1 h2 l2 h3 l3 h4 l4 h5 l5 h6 l6 f2 f1 f0
+ fe1 fh1 fl1 ce1 cs1 fe2 fh2 fl2 ce2 cs2 fe3 fh3 fl3 ce3 cs3
+ fe4 fh4 fl4 ce4 cs4 fe5 fh5 fl5 ce5 cs5 fe6 fh6 fl6 ce6 cs6
+ vdd vss

xclock ph1 ph1e ph2 ph2e p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b vdd vss clock_driver
xbias iref vcmi vbp vbpc vbnc vbnt vcm vdd vss bias
xladder vrefp vrefn vcm t125p t75p t75n t125n vss ref_ladder

* odd stages sample on ph1, even stages on ph2
xs1 vinp vinn o1p o1n vrefp vrefn vcm t125p t75p t75n t125n vcmi vbp vbpc vbnc vbnt
+ p1 p1_b p1e p1e_b p2 p2_b fe1 fh1 fl1 ce1 cs1 h1 l1 vdd vss stage
xs2 o1p o1n o2p o2n vrefp vrefn vcm t125p t75p t75n t125n vcmi vbp vbpc vbnc vbnt
+ p2 p2_b p2e p2e_b p1 p1_b fe2 fh2 fl2 ce2 cs2 h2 l2 vdd vss stage
xs3 o2p o2n o3p o3n vrefp vrefn vcm t125p t75p t75n t125n vcmi vbp vbpc vbnc vbnt
+ p1 p1_b p1e p1e_b p2 p2_b fe3 fh3 fl3 ce3 cs3 h3 l3 vdd vss stage
xs4 o3p o3n o4p o4n vrefp vrefn vcm t125p t75p t75n t125n vcmi vbp vbpc vbnc vbnt
+ p2 p2_b p2e p2e_b p1 p1_b fe4 fh4 fl4 ce4 cs4 h4 l4 vdd vss stage
xs5 o4p o4n o5p o5n vrefp vrefn vcm t125p t75p t75n t125n vcmi vbp vbpc vbnc vbnt
+ p1 p1_b p1e p1e_b p2 p2_b fe5 fh5 fl5 ce5 cs5 h5 l5 vdd vss stage
xs6 o5p o5n o6p o6n vrefp vrefn vcm t125p t75p t75n t125n vcmi vbp vbpc vbnc vbnt
+ p2 p2_b p2e p2e_b p1 p1_b fe6 fh6 fl6 ce6 cs6 h6 l6 vdd vss stage

* the flash sits where a seventh stage would, so it latches as ph1e falls
xflash o6p o6n t125p t125n vcm p1e_b f2 f1 f0 vdd vss flash

.ends
