* two-bit flash, thermometer output

.subckt flash inp inn t125p t125n vcm clk f2 f1 f0 vdd vss

* stage 6 sees the 240 fF a side that a seventh stage's Cs and Cf would be
xloadp inp vcm sky130_fd_pr__cap_mim_m3_1 W=10.5 L=10.5 MF=1 m=1
xloadn inn vcm sky130_fd_pr__cap_mim_m3_1 W=10.5 L=10.5 MF=1 m=1

* kickback neutralisation. The comparators' input channels form as the latch starts and pull
* stage 6's outputs down, mostly in common mode, which moves the outer thresholds outward.
* These devices are in inversion during reset and give their channel charge back on the
* same clk edge. They add roughly 40 fF a side while stage 6 amplifies. L 0.5 um as the
* comparators' input devices; W 10 um halves the residue drop at the latch edge, 21 mV against
* 42 mV without them (review_flash bench, tt).
xneutp clk inp clk vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=5
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xneutn clk inn clk vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=5
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* +250 mV
xhigh inp inn t125p t125n clk f2 high_b vdd vss comparator

* zero
xmiddle inp inn vcm vcm clk f1 middle_b vdd vss comparator

* -250 mV, threshold pair crossed
xlow inp inn t125n t125p clk f0 low_b vdd vss comparator

.ends flash
