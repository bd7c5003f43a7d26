* converter fixture: supply, references, bias current, clock phases and the adc
* expects .param vdd, and nets vinp vinn and fe1..cs6 driven by the deck around it

.param period=142.857n edge=0.3n gap=2n early=1n vcm_level=0.85 vref_half=0.25

vsupply vdd 0 {vdd}

* references through the board's 50 ohm
vrefp_source vrefp_board 0 {vcm_level+vref_half}
vrefn_source vrefn_board 0 {vcm_level-vref_half}
vcm_source vcm_board 0 {vcm_level}
rrefp vrefp_board vrefp 50
rrefn vrefn_board vrefn 50
rvcm vcm_board vcm 50

iref_source vdd iref 10u

* non-overlapping phases through 50 ohm, early phases fall 1 ns ahead
vph1 ph1_board 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-gap-edge} {period})
vph1e ph1e_board 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-gap-early-edge} {period})
vph2 ph2_board 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-gap-edge} {period})
vph2e ph2e_board 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-gap-early-edge} {period})
rph1 ph1_board ph1 50
rph1e ph1e_board ph1e 50
rph2 ph2_board ph2 50
rph2e ph2e_board ph2e 50

xadc vinp vinn vrefp vrefn vcm iref ph1 ph1e ph2 ph2e
+ h1 l1 h2 l2 h3 l3 h4 l4 h5 l5 h6 l6 f2 f1 f0
+ fe1 fh1 fl1 ce1 cs1 fe2 fh2 fl2 ce2 cs2 fe3 fh3 fl3 ce3 cs3
+ fe4 fh4 fl4 ce4 cs4 fe5 fh5 fl5 ce5 cs5 fe6 fh6 fl6 ce6 cs6
+ vdd 0 adc

* the operating point leaves every comparator's nand latch near mid-rail, where the engine's input
* bridges read it as toggling; start them with hi, lo and the flash bits low
.ic v(h1)=0 v(xadc.xs1.hi_b)={vdd} v(l1)=0 v(xadc.xs1.lo_b)={vdd}
.ic v(h2)=0 v(xadc.xs2.hi_b)={vdd} v(l2)=0 v(xadc.xs2.lo_b)={vdd}
.ic v(h3)=0 v(xadc.xs3.hi_b)={vdd} v(l3)=0 v(xadc.xs3.lo_b)={vdd}
.ic v(h4)=0 v(xadc.xs4.hi_b)={vdd} v(l4)=0 v(xadc.xs4.lo_b)={vdd}
.ic v(h5)=0 v(xadc.xs5.hi_b)={vdd} v(l5)=0 v(xadc.xs5.lo_b)={vdd}
.ic v(h6)=0 v(xadc.xs6.hi_b)={vdd} v(l6)=0 v(xadc.xs6.lo_b)={vdd}
.ic v(f2)=0 v(xadc.xflash.high_b)={vdd} v(f1)=0 v(xadc.xflash.middle_b)={vdd} v(f0)=0 v(xadc.xflash.low_b)={vdd}

* the operating point leaves the amplifying stages' summing nodes floating and
* their outputs at a rail, so hold the summing nodes near vcmi while it is solved
.ic v(xadc.xs1.xcore.sump)=0.89 v(xadc.xs1.xcore.sumn)=0.89 v(xadc.xs2.xcore.sump)=0.89 v(xadc.xs2.xcore.sumn)=0.89
.ic v(xadc.xs3.xcore.sump)=0.89 v(xadc.xs3.xcore.sumn)=0.89 v(xadc.xs4.xcore.sump)=0.89 v(xadc.xs4.xcore.sumn)=0.89
.ic v(xadc.xs5.xcore.sump)=0.89 v(xadc.xs5.xcore.sumn)=0.89 v(xadc.xs6.xcore.sump)=0.89 v(xadc.xs6.xcore.sumn)=0.89
