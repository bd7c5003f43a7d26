v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm with signal and threshold pairs} -740 -900 0 0 0.4 0.4 {}
T {inverters isolate the latch nodes from the state-dependent
load of the nand latch, which holds q through reset} -740 170 0 0 0.3 0.3 {}
C {devices/ipin.sym} -340 -260 0 1 {name=p1 lab=inp}
C {devices/ipin.sym} 340 -260 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} 110 -260 0 0 {name=p3 lab=refp}
C {devices/ipin.sym} -110 -260 0 1 {name=p4 lab=refn}
C {devices/ipin.sym} -100 -60 0 0 {name=p5 lab=clk}
C {devices/opin.sym} -960 500 0 1 {name=p6 lab=q}
C {devices/opin.sym} 960 500 0 0 {name=p7 lab=qb}
C {devices/iopin.sym} -1060 -760 0 1 {name=p8 lab=vdd}
C {devices/iopin.sym} -760 40 0 1 {name=p9 lab=vss}
N -1060 -760 760 -760 {lab=vdd}
N -1060 -760 -1060 260 {lab=vdd}
N -1060 260 1000 260 {lab=vdd}
N -760 40 1060 40 {lab=vss}
N 1060 40 1060 760 {lab=vss}
N -1000 760 1060 760 {lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} -20 -60 0 0 {name=M1 L=0.15 W=4 nf=2 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail switch} 20 -20 0 0 0.2 0.2 {}
N -100 -60 -40 -60 {lab=clk}
N 0 -90 0 -160 {lab=tail}
N 0 -30 0 40 {lab=vss}
N -420 -160 420 -160 {lab=tail}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -400 -260 0 1 {name=M2 L=0.5 W=8 nf=4 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -160 -260 0 1 {name=M3 L=0.5 W=8 nf=4 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 400 -260 0 0 {name=M4 L=0.5 W=8 nf=4 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 160 -260 0 0 {name=M5 L=0.5 W=8 nf=4 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {8/0.5 each, 4 um2 keeps
offset sigma near 6.5 mV} -600 -215 0 0 0.2 0.2 {}
T {8/0.5 each, 4 um2 keeps
offset sigma near 6.5 mV} 440 -215 0 0 0.2 0.2 {}
N -380 -260 -340 -260 {lab=inp}
N 380 -260 340 -260 {lab=inn}
N -140 -260 -110 -260 {lab=refn}
N 140 -260 110 -260 {lab=refp}
N -420 -230 -420 -160 {lab=tail}
N -180 -230 -180 -160 {lab=tail}
N 180 -230 180 -160 {lab=tail}
N 420 -230 420 -160 {lab=tail}
N -420 -290 -420 -330 {lab=dp}
N 420 -290 420 -330 {lab=dn}
N -600 -330 -180 -330 {lab=dp}
N 600 -330 180 -330 {lab=dn}
C {sky130_fd_pr/nfet3_01v8.sym} -160 -460 0 1 {name=M6 L=0.2 W=2 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 160 -460 0 0 {name=M7 L=0.2 W=2 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2/0.2 each, latch mismatch
small behind the input gain} -75 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} -160 -640 0 1 {name=M8 L=0.2 W=2 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 160 -640 0 0 {name=M9 L=0.2 W=2 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/0.2 each, 1.3 ns decision
at 0.5 mV overdrive, ss cold} -80 -720 0 0 0.2 0.2 {}
N -180 -760 -180 -670 {lab=vdd}
N 180 -760 180 -670 {lab=vdd}
N -180 -610 -180 -490 {lab=latp}
N 180 -610 180 -490 {lab=latn}
N -180 -430 -180 -290 {lab=dp}
N 180 -430 180 -290 {lab=dn}
N -140 -640 -140 -460 {lab=latn}
N 140 -640 140 -460 {lab=latp}
N -180 -560 140 -520 {lab=latp}
N 180 -560 -140 -520 {lab=latn}
C {sky130_fd_pr/pfet3_01v8.sym} -380 -640 0 1 {name=M10 L=0.15 W=1 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 380 -640 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -580 -640 0 1 {name=M12 L=0.15 W=1 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 580 -640 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge, 1/0.15} -585 -570 0 0 0.2 0.2 {}
T {precharge, 1/0.15} 415 -570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -360 -640 0 1 {name=l1 lab=clk}
C {devices/lab_pin.sym} 360 -640 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} -560 -640 0 1 {name=l3 lab=clk}
C {devices/lab_pin.sym} 560 -640 0 0 {name=l4 lab=clk}
N -400 -760 -400 -670 {lab=vdd}
N 400 -760 400 -670 {lab=vdd}
N -600 -760 -600 -670 {lab=vdd}
N 600 -760 600 -670 {lab=vdd}
N -400 -610 -400 -590 {lab=latp}
N 400 -610 400 -590 {lab=latn}
N -400 -590 -180 -590 {lab=latp}
N 400 -590 180 -590 {lab=latn}
N -600 -610 -600 -330 {lab=dp}
N 600 -610 600 -330 {lab=dn}
C {devices/lab_wire.sym} -250 -590 0 0 {name=l5 lab=latp}
C {devices/lab_wire.sym} 310 -590 0 0 {name=l6 lab=latn}
C {devices/lab_pin.sym} -80 500 0 1 {name=l7 lab=latp}
C {devices/lab_pin.sym} 80 500 0 0 {name=l8 lab=latn}
N -80 500 -200 500 {lab=latp}
N 80 500 200 500 {lab=latn}
C {devices/capa.sym} -120 560 0 1 {name=Cwlatp m=1 value=2f}
C {devices/capa.sym} 120 560 0 0 {name=Cwlatn m=1 value=2f}
N -120 500 -120 530 {lab=latp}
N 120 500 120 530 {lab=latn}
N -120 590 -120 760 {lab=vss}
N 120 590 120 760 {lab=vss}
T {estimated wire
load, 2 fF} -150 620 0 1 0.2 0.2 {}
T {estimated wire
load, 2 fF} 150 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} -220 420 0 1 {name=M14 L=0.5 W=0.42 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -220 580 0 1 {name=M15 L=0.15 W=2 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 220 420 0 0 {name=M16 L=0.5 W=0.42 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 220 580 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {threshold near 0.57 V at ss cold, below
the 0.66 V that the losing output dips to
in a slow decision, so a near-threshold
decision cannot pulse both set and reset} -115 295 0 0 0.2 0.2 {}
N -200 420 -200 580 {lab=latp}
N 200 420 200 580 {lab=latn}
N -240 260 -240 390 {lab=vdd}
N 240 260 240 390 {lab=vdd}
N -240 450 -240 550 {lab=bufp}
N 240 450 240 550 {lab=bufn}
N -240 610 -240 760 {lab=vss}
N 240 610 240 760 {lab=vss}
N -240 500 -380 500 {lab=bufp}
N 240 500 380 500 {lab=bufn}
C {sky130_fd_pr/pfet3_01v8.sym} -400 420 0 1 {name=M18 L=0.15 W=1 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -400 580 0 1 {name=M19 L=0.15 W=0.5 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 400 420 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 400 580 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverters} -510 650 0 0 0.2 0.2 {}
T {minimum inverters} 420 650 0 0 0.2 0.2 {}
N -380 420 -380 580 {lab=bufp}
N 380 420 380 580 {lab=bufn}
N -420 260 -420 390 {lab=vdd}
N 420 260 420 390 {lab=vdd}
N -420 450 -420 550 {lab=setb}
N 420 450 420 550 {lab=resetb}
N -420 610 -420 760 {lab=vss}
N 420 610 420 760 {lab=vss}
N -420 500 -580 500 {lab=setb}
N 420 500 580 500 {lab=resetb}
C {sky130_fd_pr/pfet3_01v8.sym} -600 420 0 1 {name=M22 L=0.15 W=1 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -800 420 0 1 {name=M23 L=0.15 W=1 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -600 580 0 1 {name=M24 L=0.15 W=1 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -640 700 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 600 420 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 800 420 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 600 580 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 640 700 0 1 {name=M29 L=0.15 W=1 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nand sr latch, minimum devices} -900 300 0 0 0.2 0.2 {}
T {nand sr latch, minimum devices} 640 300 0 0 0.2 0.2 {}
N -580 420 -580 580 {lab=setb}
N 580 420 580 580 {lab=resetb}
N -620 260 -620 390 {lab=vdd}
N 620 260 620 390 {lab=vdd}
N -820 260 -820 390 {lab=vdd}
N 820 260 820 390 {lab=vdd}
N -620 450 -620 550 {lab=q}
N 620 450 620 550 {lab=qb}
N -820 450 -820 500 {lab=q}
N 820 450 820 500 {lab=qb}
N -620 500 -960 500 {lab=q}
N 620 500 960 500 {lab=qb}
N -620 610 -620 670 {lab=stackq}
N 620 610 620 670 {lab=stackqb}
N -620 730 -620 760 {lab=vss}
N 620 730 620 760 {lab=vss}
C {devices/lab_pin.sym} -780 420 0 1 {name=l9 lab=qb}
C {devices/lab_pin.sym} 780 420 0 0 {name=l10 lab=q}
C {devices/lab_pin.sym} -660 700 0 0 {name=l11 lab=qb}
C {devices/lab_pin.sym} 660 700 0 1 {name=l12 lab=q}
C {devices/capa.sym} -880 560 0 1 {name=Cwq m=1 value=5f}
C {devices/capa.sym} 880 560 0 0 {name=Cwqb m=1 value=5f}
N -880 500 -880 530 {lab=q}
N 880 500 880 530 {lab=qb}
N -880 590 -880 760 {lab=vss}
N 880 590 880 760 {lab=vss}
T {estimated wire load
to stage_logic, 5 fF} -900 620 0 1 0.2 0.2 {}
T {estimated wire load
to stage_logic, 5 fF} 900 620 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} -300 -160 0 0 {name=l13 lab=tail}
C {devices/lab_wire.sym} -280 -330 0 0 {name=l14 lab=dp}
C {devices/lab_wire.sym} 320 -330 0 0 {name=l15 lab=dn}
C {devices/lab_wire.sym} -290 500 0 0 {name=l16 lab=bufp}
C {devices/lab_wire.sym} 330 500 0 0 {name=l17 lab=bufn}
C {devices/lab_wire.sym} -480 500 0 0 {name=l18 lab=setb}
C {devices/lab_wire.sym} 540 500 0 0 {name=l19 lab=resetb}
