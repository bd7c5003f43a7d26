* two-bit flash, thermometer output

.subckt flash inp inn t125p t125n vcm clk f2 f1 f0 vdd vss

* +250 mV
xhigh inp inn t125p t125n clk f2 high_b vdd vss comparator

* zero
xmiddle inp inn vcm vcm clk f1 middle_b vdd vss comparator

* -250 mV, threshold pair crossed
xlow inp inn t125n t125p clk f0 low_b vdd vss comparator

.ends flash
