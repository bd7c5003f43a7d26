v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -360 0 0 {name=p3 lab=oap}
C {opin.sym} -600 -340 0 0 {name=p4 lab=oan}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=outp}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=outn}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=vbp}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=vbpc}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=vbnc}
C {ipin.sym} -600 -220 0 0 {name=p10 lab=vbnt}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -600 -180 0 0 {name=p12 lab=vss}
T {outp and outn are the sensed outputs, joined to oap and oan one level up} -600 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M1 W=15 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l1 sig_type=std_logic lab=xp}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -330 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {load, l 1 for gain, low vdsat for swing at 1.62 v} 40 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -180 0 0 {name=M2 W=10 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -150 0 0 {name=l5 sig_type=std_logic lab=oan}
C {lab_pin.sym} -20 -180 0 0 {name=l6 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 -210 0 0 {name=l7 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 -180 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {pfet cascode, minimum lvt length} 40 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -60 0 0 {name=M3 W=18 L=2.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l9 sig_type=std_logic lab=oan}
C {lab_pin.sym} -20 -60 0 0 {name=l10 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 20 -30 0 0 {name=l11 sig_type=std_logic lab=yp}
C {lab_pin.sym} 20 -60 0 0 {name=l12 sig_type=std_logic lab=vss}
T {area sets the second pole, pm 70 to 73 deg over corners} 40 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=M4 W=8 L=0.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l13 sig_type=std_logic lab=yp}
C {lab_pin.sym} -20 60 0 0 {name=l14 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 90 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 60 0 0 {name=l16 sig_type=std_logic lab=vss}
T {gm/id near 17 at 20 ua a unit, l 0.4 for gain} 40 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 180 0 0 {name=M5 W=20 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 150 0 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 180 0 0 {name=l18 sig_type=std_logic lab=vbnt}
C {lab_pin.sym} 20 210 0 0 {name=l19 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 20 180 0 0 {name=l20 sig_type=std_logic lab=vss}
T {tail cascode, l 0.5 keeps the cmfb node pole above the cm crossover while sampling} 40 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M6 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l21 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} -20 300 0 0 {name=l22 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 330 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l24 sig_type=std_logic lab=vss}
T {triode cmfb, vds 0.05 v so a full-swing low output stays in triode} 40 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -300 0 0 {name=M7 W=15 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 -270 0 0 {name=l25 sig_type=std_logic lab=xp}
C {lab_pin.sym} 230 -300 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 270 -330 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 -300 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -180 0 0 {name=M8 W=10 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 -150 0 0 {name=l29 sig_type=std_logic lab=oan}
C {lab_pin.sym} 230 -180 0 0 {name=l30 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 270 -210 0 0 {name=l31 sig_type=std_logic lab=xp}
C {lab_pin.sym} 270 -180 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 -60 0 0 {name=M9 W=18 L=2.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 -90 0 0 {name=l33 sig_type=std_logic lab=oan}
C {lab_pin.sym} 230 -60 0 0 {name=l34 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 270 -30 0 0 {name=l35 sig_type=std_logic lab=yp}
C {lab_pin.sym} 270 -60 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 60 0 0 {name=M10 W=8 L=0.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 30 0 0 {name=l37 sig_type=std_logic lab=yp}
C {lab_pin.sym} 230 60 0 0 {name=l38 sig_type=std_logic lab=inp}
C {lab_pin.sym} 270 90 0 0 {name=l39 sig_type=std_logic lab=tail}
C {lab_pin.sym} 270 60 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 180 0 0 {name=M11 W=20 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 150 0 0 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} 230 180 0 0 {name=l42 sig_type=std_logic lab=vbnt}
C {lab_pin.sym} 270 210 0 0 {name=l43 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 270 180 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 300 0 0 {name=M12 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 270 0 0 {name=l45 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 230 300 0 0 {name=l46 sig_type=std_logic lab=outp}
C {lab_pin.sym} 270 330 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 300 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=M13 W=15 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -270 0 0 {name=l49 sig_type=std_logic lab=xp}
C {lab_pin.sym} 480 -300 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 520 -330 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -300 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -180 0 0 {name=M14 W=10 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -150 0 0 {name=l53 sig_type=std_logic lab=oan}
C {lab_pin.sym} 480 -180 0 0 {name=l54 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 520 -210 0 0 {name=l55 sig_type=std_logic lab=xp}
C {lab_pin.sym} 520 -180 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -60 0 0 {name=M15 W=18 L=2.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -90 0 0 {name=l57 sig_type=std_logic lab=oan}
C {lab_pin.sym} 480 -60 0 0 {name=l58 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 520 -30 0 0 {name=l59 sig_type=std_logic lab=yp}
C {lab_pin.sym} 520 -60 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 60 0 0 {name=M16 W=8 L=0.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l61 sig_type=std_logic lab=yp}
C {lab_pin.sym} 480 60 0 0 {name=l62 sig_type=std_logic lab=inp}
C {lab_pin.sym} 520 90 0 0 {name=l63 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 60 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 180 0 0 {name=M17 W=20 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 150 0 0 {name=l65 sig_type=std_logic lab=tail}
C {lab_pin.sym} 480 180 0 0 {name=l66 sig_type=std_logic lab=vbnt}
C {lab_pin.sym} 520 210 0 0 {name=l67 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 520 180 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 300 0 0 {name=M18 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l69 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 480 300 0 0 {name=l70 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 330 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 300 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -300 0 0 {name=M19 W=15 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 -270 0 0 {name=l73 sig_type=std_logic lab=xp}
C {lab_pin.sym} 730 -300 0 0 {name=l74 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 770 -330 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 -300 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -180 0 0 {name=M20 W=10 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 -150 0 0 {name=l77 sig_type=std_logic lab=oan}
C {lab_pin.sym} 730 -180 0 0 {name=l78 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 770 -210 0 0 {name=l79 sig_type=std_logic lab=xp}
C {lab_pin.sym} 770 -180 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 -60 0 0 {name=M21 W=18 L=2.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 -90 0 0 {name=l81 sig_type=std_logic lab=oan}
C {lab_pin.sym} 730 -60 0 0 {name=l82 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 770 -30 0 0 {name=l83 sig_type=std_logic lab=yp}
C {lab_pin.sym} 770 -60 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 60 0 0 {name=M22 W=8 L=0.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 30 0 0 {name=l85 sig_type=std_logic lab=yp}
C {lab_pin.sym} 730 60 0 0 {name=l86 sig_type=std_logic lab=inp}
C {lab_pin.sym} 770 90 0 0 {name=l87 sig_type=std_logic lab=tail}
C {lab_pin.sym} 770 60 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 180 0 0 {name=M23 W=20 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 150 0 0 {name=l89 sig_type=std_logic lab=tail}
C {lab_pin.sym} 730 180 0 0 {name=l90 sig_type=std_logic lab=vbnt}
C {lab_pin.sym} 770 210 0 0 {name=l91 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 770 180 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 300 0 0 {name=M24 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 270 0 0 {name=l93 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 730 300 0 0 {name=l94 sig_type=std_logic lab=outp}
C {lab_pin.sym} 770 330 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 300 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=M25 W=15 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 0 {name=l97 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1180 -300 0 0 {name=l98 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 -330 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -300 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {load, l 1 for gain, low vdsat for swing at 1.62 v} 1240 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -180 0 0 {name=M26 W=10 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -150 0 0 {name=l101 sig_type=std_logic lab=oap}
C {lab_pin.sym} 1180 -180 0 0 {name=l102 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1220 -210 0 0 {name=l103 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1220 -180 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {pfet cascode, minimum lvt length} 1240 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -60 0 0 {name=M27 W=18 L=2.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -90 0 0 {name=l105 sig_type=std_logic lab=oap}
C {lab_pin.sym} 1180 -60 0 0 {name=l106 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1220 -30 0 0 {name=l107 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1220 -60 0 0 {name=l108 sig_type=std_logic lab=vss}
T {area sets the second pole, pm 70 to 73 deg over corners} 1240 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 60 0 0 {name=M28 W=8 L=0.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l109 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1180 60 0 0 {name=l110 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1220 90 0 0 {name=l111 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 60 0 0 {name=l112 sig_type=std_logic lab=vss}
T {gm/id near 17 at 20 ua a unit, l 0.4 for gain} 1240 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 180 0 0 {name=M29 W=20 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 150 0 0 {name=l113 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 180 0 0 {name=l114 sig_type=std_logic lab=vbnt}
C {lab_pin.sym} 1220 210 0 0 {name=l115 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1220 180 0 0 {name=l116 sig_type=std_logic lab=vss}
T {tail cascode, l 0.5 keeps the cmfb node pole above the cm crossover while sampling} 1240 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=M30 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l117 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1180 300 0 0 {name=l118 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1220 330 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l120 sig_type=std_logic lab=vss}
T {triode cmfb, vds 0.05 v so a full-swing low output stays in triode} 1240 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1450 -300 0 0 {name=M31 W=15 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1470 -270 0 0 {name=l121 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1430 -300 0 0 {name=l122 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1470 -330 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1470 -300 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1450 -180 0 0 {name=M32 W=10 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1470 -150 0 0 {name=l125 sig_type=std_logic lab=oap}
C {lab_pin.sym} 1430 -180 0 0 {name=l126 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1470 -210 0 0 {name=l127 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1470 -180 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1450 -60 0 0 {name=M33 W=18 L=2.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1470 -90 0 0 {name=l129 sig_type=std_logic lab=oap}
C {lab_pin.sym} 1430 -60 0 0 {name=l130 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1470 -30 0 0 {name=l131 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1470 -60 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1450 60 0 0 {name=M34 W=8 L=0.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1470 30 0 0 {name=l133 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1430 60 0 0 {name=l134 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1470 90 0 0 {name=l135 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1470 60 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1450 180 0 0 {name=M35 W=20 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1470 150 0 0 {name=l137 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1430 180 0 0 {name=l138 sig_type=std_logic lab=vbnt}
C {lab_pin.sym} 1470 210 0 0 {name=l139 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1470 180 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1450 300 0 0 {name=M36 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1470 270 0 0 {name=l141 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1430 300 0 0 {name=l142 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1470 330 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1470 300 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -300 0 0 {name=M37 W=15 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -270 0 0 {name=l145 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1680 -300 0 0 {name=l146 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1720 -330 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -300 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -180 0 0 {name=M38 W=10 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -150 0 0 {name=l149 sig_type=std_logic lab=oap}
C {lab_pin.sym} 1680 -180 0 0 {name=l150 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1720 -210 0 0 {name=l151 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1720 -180 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -60 0 0 {name=M39 W=18 L=2.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -90 0 0 {name=l153 sig_type=std_logic lab=oap}
C {lab_pin.sym} 1680 -60 0 0 {name=l154 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1720 -30 0 0 {name=l155 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1720 -60 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 60 0 0 {name=M40 W=8 L=0.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 30 0 0 {name=l157 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1680 60 0 0 {name=l158 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1720 90 0 0 {name=l159 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1720 60 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 180 0 0 {name=M41 W=20 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 150 0 0 {name=l161 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1680 180 0 0 {name=l162 sig_type=std_logic lab=vbnt}
C {lab_pin.sym} 1720 210 0 0 {name=l163 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1720 180 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 300 0 0 {name=M42 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 270 0 0 {name=l165 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1680 300 0 0 {name=l166 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1720 330 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 300 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1950 -300 0 0 {name=M43 W=15 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1970 -270 0 0 {name=l169 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1930 -300 0 0 {name=l170 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1970 -330 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1970 -300 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1950 -180 0 0 {name=M44 W=10 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1970 -150 0 0 {name=l173 sig_type=std_logic lab=oap}
C {lab_pin.sym} 1930 -180 0 0 {name=l174 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1970 -210 0 0 {name=l175 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1970 -180 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1950 -60 0 0 {name=M45 W=18 L=2.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1970 -90 0 0 {name=l177 sig_type=std_logic lab=oap}
C {lab_pin.sym} 1930 -60 0 0 {name=l178 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1970 -30 0 0 {name=l179 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1970 -60 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1950 60 0 0 {name=M46 W=8 L=0.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1970 30 0 0 {name=l181 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1930 60 0 0 {name=l182 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1970 90 0 0 {name=l183 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1970 60 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1950 180 0 0 {name=M47 W=20 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1970 150 0 0 {name=l185 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1930 180 0 0 {name=l186 sig_type=std_logic lab=vbnt}
C {lab_pin.sym} 1970 210 0 0 {name=l187 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1970 180 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1950 300 0 0 {name=M48 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1970 270 0 0 {name=l189 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1930 300 0 0 {name=l190 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1970 330 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1970 300 0 0 {name=l192 sig_type=std_logic lab=vss}
