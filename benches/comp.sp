comp bench: stage comparator at +150 mV on its own ladder, slow ramp up and down

.param vcm=0.85 period=5n
.param low=0.10 high=0.20 sweep=0.5u
.csparam period=period

vdd vdd 0 {vdd}

* references through 50 ohms
vrefp supplyp 0 {vcm+0.25}
vrefn supplyn 0 {vcm-0.25}
vvcm supplym 0 {vcm}
rrefp supplyp vrefp 50
rrefn supplyn vrefn 50
rvcm supplym vcm 50
xladder vrefp vrefn vcm t125p t75p t75n t125n 0 ref_ladder

* differential ramp across the +150 mV threshold, rising then falling
vinp drivep 0 pwl(0 {vcm+low/2} {sweep} {vcm+high/2} {2*sweep} {vcm+low/2})
vinn driven 0 pwl(0 {vcm-low/2} {sweep} {vcm-high/2} {2*sweep} {vcm-low/2})
rinp drivep inp 50
rinn driven inn 50

* clock, evaluating while high
vclk driveclk 0 pulse(0 {vdd} {period/2} 0.3n 0.3n {period/2-0.3n} {period})
rclk driveclk clk 50

xdut inp inn t75p t75n clk q qb vdd 0 comparator

* the stage's other comparator shares the inputs and kicks back on them
xlow inp inn t75n t75p clk lo lo_b vdd 0 comparator

* q and lo load the stage logic as hi and lo, in its amplify phase with the force latches
* transparent, so that force_en = 0 routes both decisions into the decoder
vlogic_high drivelogic 0 {vdd}
rlogic_high drivelogic logic_high 50
rlogic_low logic_low 0 50
xlogic logic_high logic_low logic_high q lo logic_low logic_low logic_low logic_low logic_low
+ smpi smpi_b scp scp_b scn scn_b dp dp_b dn dn_b dz dz_b vdd 0 stage_logic

* the operating point leaves both nand latches near mid-rail, where the first edge can move an output
* twice, so each starts in the state that its first decision gives (the ramp starts at +100 mV)
.ic v(q)=0 v(qb)={vdd} v(lo)={vdd} v(lo_b)=0

.control
save v(clk) v(q) v(inp) v(inn) v(t75p) v(t75n)
* a 100 ps step limit, where the tran step alone had capped it at 20 ps, took a quarter of the time and
* moved the offset sigma at tt from 8.054 to 8.044 mV and no sample by more than the 1 mV ramp step and a half
tran 20p 1u 0 100p
set wr_singlescale
set wr_vecnames
wrdata comp.txt v(clk) v(q) v(inp) v(inn) v(t75p) v(t75n)
.endc
.end
