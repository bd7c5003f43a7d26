v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm with signal and threshold pairs} 0 -1100 0 0 0.4 0.4 {}
T {inverters isolate the latch nodes from the
state-dependent load of the nand latch} 1400 -1000 0 0 0.25 0.25 {}
T {nand sr latch holds q through reset} 2200 -1000 0 0 0.25 0.25 {}
T {tail switch} 640 350 0 0 0.2 0.2 {}
T {8/0.5 each, 4 um2 keeps
offset sigma near 6.5 mV} 60 60 0 0 0.2 0.2 {}
T {2/0.2, latch mismatch
small behind the input gain} 440 -360 0 0 0.2 0.2 {}
T {2/0.2, 1.3 ns decision at 0.5 mV
overdrive, ss cold} 440 -660 0 0 0.2 0.2 {}
T {precharge, 1/0.15} 60 -960 0 0 0.2 0.2 {}
T {threshold near 0.57 V at ss cold, below the 0.66 V that the
losing output dips to in a slow decision, so a near-threshold
decision cannot pulse both set and reset} 1400 -760 0 0 0.2 0.2 {}
T {minimum inverters} 1800 -700 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -800 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -760 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -300 -720 0 0 {name=p3 lab=refp}
C {devices/ipin.sym} -300 -680 0 0 {name=p4 lab=refn}
C {devices/ipin.sym} -300 -640 0 0 {name=p5 lab=clk}
C {devices/opin.sym} -200 -600 0 0 {name=p6 lab=q}
C {devices/opin.sym} -200 -560 0 0 {name=p7 lab=qb}
C {devices/iopin.sym} -300 -520 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 -480 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M1 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} 580 300 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 620 330 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 620 300 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M2 L=0.5 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=dp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M3 L=0.5 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=dp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=refn}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M4 L=0.5 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l13 lab=dn}
C {devices/lab_pin.sym} 780 0 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 820 30 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 820 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M5 L=0.5 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l17 lab=dn}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=refp}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=M6 L=0.2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l21 lab=latp}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l22 lab=latn}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l23 lab=dp}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=M7 L=0.2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l25 lab=latn}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l26 lab=latp}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l27 lab=dn}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=M8 L=0.2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l30 lab=latn}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l31 lab=latp}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=M9 L=0.2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l34 lab=latp}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l35 lab=latn}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l39 lab=latp}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l43 lab=latn}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -900 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -930 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 180 -900 0 0 {name=l46 lab=clk}
C {devices/lab_pin.sym} 220 -870 0 1 {name=l47 lab=dp}
C {devices/lab_pin.sym} 220 -900 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -900 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -930 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 980 -900 0 0 {name=l50 lab=clk}
C {devices/lab_pin.sym} 1020 -870 0 1 {name=l51 lab=dn}
C {devices/lab_pin.sym} 1020 -900 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=M14 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l54 lab=latp}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l55 lab=bufp}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -300 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l57 lab=bufp}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l58 lab=latp}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -600 0 0 {name=M16 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -630 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l62 lab=latn}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=l63 lab=bufn}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -300 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l65 lab=bufn}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l66 lab=latn}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -600 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -630 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l70 lab=bufp}
C {devices/lab_pin.sym} 1820 -570 0 1 {name=l71 lab=setb}
C {devices/lab_pin.sym} 1820 -600 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=M19 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l73 lab=setb}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l74 lab=bufp}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -600 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -630 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l78 lab=bufn}
C {devices/lab_pin.sym} 2020 -570 0 1 {name=l79 lab=resetb}
C {devices/lab_pin.sym} 2020 -600 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=l81 lab=resetb}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l82 lab=bufn}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -600 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -630 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 2180 -600 0 0 {name=l86 lab=setb}
C {devices/lab_pin.sym} 2220 -570 0 1 {name=l87 lab=q}
C {devices/lab_pin.sym} 2220 -600 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -600 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -630 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l90 lab=qb}
C {devices/lab_pin.sym} 2420 -570 0 1 {name=l91 lab=q}
C {devices/lab_pin.sym} 2420 -600 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -300 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -330 0 1 {name=l93 lab=q}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l94 lab=setb}
C {devices/lab_pin.sym} 2220 -270 0 1 {name=l95 lab=stackq}
C {devices/lab_pin.sym} 2220 -300 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l97 lab=stackq}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l98 lab=qb}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -600 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -630 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 2580 -600 0 0 {name=l102 lab=resetb}
C {devices/lab_pin.sym} 2620 -570 0 1 {name=l103 lab=qb}
C {devices/lab_pin.sym} 2620 -600 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -600 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -630 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 2780 -600 0 0 {name=l106 lab=q}
C {devices/lab_pin.sym} 2820 -570 0 1 {name=l107 lab=qb}
C {devices/lab_pin.sym} 2820 -600 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -300 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -330 0 1 {name=l109 lab=qb}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l110 lab=resetb}
C {devices/lab_pin.sym} 2620 -270 0 1 {name=l111 lab=stackqb}
C {devices/lab_pin.sym} 2620 -300 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l113 lab=stackqb}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l114 lab=q}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l116 lab=vss}
C {devices/capa.sym} 600 -450 0 0 {name=Cwlatp m=1 value=2f}
C {devices/lab_pin.sym} 600 -480 0 1 {name=l117 lab=latp}
C {devices/lab_pin.sym} 600 -420 0 1 {name=l118 lab=vss}
C {devices/capa.sym} 1200 -450 0 0 {name=Cwlatn m=1 value=2f}
C {devices/lab_pin.sym} 1200 -480 0 1 {name=l119 lab=latn}
C {devices/lab_pin.sym} 1200 -420 0 1 {name=l120 lab=vss}
T {estimated wire load, 2 fF} 620 -460 0 0 0.2 0.2 {}
T {estimated wire load, 2 fF} 1220 -460 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 -150 0 0 {name=Cwq m=1 value=5f}
C {devices/lab_pin.sym} 2400 -180 0 1 {name=l121 lab=q}
C {devices/lab_pin.sym} 2400 -120 0 1 {name=l122 lab=vss}
C {devices/capa.sym} 2800 -150 0 0 {name=Cwqb m=1 value=5f}
C {devices/lab_pin.sym} 2800 -180 0 1 {name=l123 lab=qb}
C {devices/lab_pin.sym} 2800 -120 0 1 {name=l124 lab=vss}
T {estimated wire load to stage_logic, 5 fF} 2420 -160 0 0 0.2 0.2 {}
T {estimated wire load, 5 fF} 2820 -160 0 0 0.2 0.2 {}
