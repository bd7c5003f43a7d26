* two-bit flash, thermometer output

.subckt flash inp inn t125p t125n vcm clk f2 f1 f0 vdd vss

* stage 6 sees the 240 fF a side that a seventh stage's Cs and Cf would be,
* which also holds the comparators' kickback on its outputs to about 15 mV
xloadp inp vcm sky130_fd_pr__cap_mim_m3_1 W=10.5 L=10.5 MF=1 m=1
xloadn inn vcm sky130_fd_pr__cap_mim_m3_1 W=10.5 L=10.5 MF=1 m=1

* +250 mV
xhigh inp inn t125p t125n clk f2 high_b vdd vss comparator

* zero
xmiddle inp inn vcm vcm clk f1 middle_b vdd vss comparator

* -250 mV, threshold pair crossed
xlow inp inn t125n t125p clk f0 low_b vdd vss comparator

.ends flash
