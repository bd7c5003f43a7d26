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

* stage_logic input on each output
xloadqp loadq q vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadqn loadq q 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xloadqbp loadqb qb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadqbn loadqb qb 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.control
save v(clk) v(q) v(inp) v(inn) v(t75p) v(t75n)
tran 20p 1u
set wr_singlescale
set wr_vecnames
wrdata comp.txt v(clk) v(q) v(inp) v(inn) v(t75p) v(t75n)
.endc
.end
