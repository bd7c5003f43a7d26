v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 2 -440 -580 800 -580 {}
L 2 800 -580 800 380 {}
L 2 800 380 -440 380 {}
L 2 -440 380 -440 -580 {}
T {each symbol stands for four unit instances, interdigitated in the layout} -360 -550 0 0 0.25 0.25 {}
T {outp and outn are the sensed outputs, joined to oap and oan one level up} -360 -515 0 0 0.25 0.25 {}
C {ipin.sym} -360 0 0 0 {name=p1 lab=inp}
C {ipin.sym} 360 0 0 1 {name=p2 lab=inn}
C {opin.sym} 360 -180 0 0 {name=p3 lab=oap}
C {opin.sym} -360 -180 0 1 {name=p4 lab=oan}
C {ipin.sym} -360 240 0 0 {name=p5 lab=outp}
C {ipin.sym} 360 240 0 1 {name=p6 lab=outn}
C {ipin.sym} -360 -360 0 0 {name=p7 lab=vbp}
C {ipin.sym} -360 -240 0 0 {name=p8 lab=vbpc}
C {ipin.sym} -360 -120 0 0 {name=p9 lab=vbnc}
C {ipin.sym} -360 120 0 0 {name=p10 lab=vbnt}
C {iopin.sym} -360 -440 0 1 {name=p11 lab=vdd}
C {iopin.sym} -360 320 0 1 {name=p12 lab=vss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -160 -360 0 0 {name=M1,M7,M13,M19 W=30 L=1 nf=3 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -160 -240 0 0 {name=M2,M8,M14,M20 W=20 L=0.35 nf=2 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -160 -120 0 0 {name=M3,M9,M15,M21 W=18 L=2.6 nf=2 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -160 0 0 0 {name=M4,M10,M16,M22 W=8 L=0.4 nf=4 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -160 120 0 0 {name=M5,M11,M17,M23 W=20 L=0.5 nf=4 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -160 240 0 0 {name=M6,M12,M18,M24 W=3 L=0.5 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 160 -360 0 1 {name=M25,M31,M37,M43 W=30 L=1 nf=3 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 160 -240 0 1 {name=M26,M32,M38,M44 W=20 L=0.35 nf=2 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 160 -120 0 1 {name=M27,M33,M39,M45 W=18 L=2.6 nf=2 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 160 0 0 1 {name=M28,M34,M40,M46 W=8 L=0.4 nf=4 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 160 120 0 1 {name=M29,M35,M41,M47 W=20 L=0.5 nf=4 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 160 240 0 1 {name=M30,M36,M42,M48 W=3 L=0.5 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -360 -440 -140 -440 {lab=vdd}
N -140 -440 140 -440 {lab=vdd}
N -140 -440 -140 -390 {lab=vdd}
N 140 -440 140 -390 {lab=vdd}
N -140 -330 -140 -300 {lab=xp}
N -140 -300 -140 -270 {lab=xp}
C {lab_wire.sym} -140 -300 0 0 {name=l1 sig_type=std_logic lab=xp}
N 140 -330 140 -300 {lab=xn}
N 140 -300 140 -270 {lab=xn}
C {lab_wire.sym} 140 -300 0 1 {name=l2 sig_type=std_logic lab=xn}
N -140 -210 -140 -180 {lab=oan}
N -140 -180 -140 -150 {lab=oan}
N -360 -180 -140 -180 {lab=oan}
N 140 -210 140 -180 {lab=oap}
N 140 -180 140 -150 {lab=oap}
N 140 -180 360 -180 {lab=oap}
N -140 -90 -140 -60 {lab=yp}
N -140 -60 -140 -30 {lab=yp}
C {lab_wire.sym} -140 -60 0 0 {name=l3 sig_type=std_logic lab=yp}
N 140 -90 140 -60 {lab=yn}
N 140 -60 140 -30 {lab=yn}
C {lab_wire.sym} 140 -60 0 1 {name=l4 sig_type=std_logic lab=yn}
N -140 30 -140 60 {lab=tail}
N -140 60 -140 90 {lab=tail}
N 140 30 140 60 {lab=tail}
N 140 60 140 90 {lab=tail}
N -140 60 0 60 {lab=tail}
N 0 60 140 60 {lab=tail}
C {lab_wire.sym} 0 60 0 0 {name=l5 sig_type=std_logic lab=tail}
N -140 150 -140 180 {lab=cmfb}
N -140 180 -140 210 {lab=cmfb}
N 140 150 140 180 {lab=cmfb}
N 140 180 140 210 {lab=cmfb}
N -140 180 0 180 {lab=cmfb}
N 0 180 140 180 {lab=cmfb}
C {lab_wire.sym} 0 180 0 0 {name=l6 sig_type=std_logic lab=cmfb}
N -140 270 -140 320 {lab=vss}
N 140 270 140 320 {lab=vss}
N -360 320 -140 320 {lab=vss}
N -140 320 140 320 {lab=vss}
N -360 -360 -180 -360 {lab=vbp}
N -360 -240 -180 -240 {lab=vbpc}
N -360 -120 -180 -120 {lab=vbnc}
N -360 0 -180 0 {lab=inp}
N -360 120 -180 120 {lab=vbnt}
N -360 240 -180 240 {lab=outp}
N 180 -360 260 -360 {lab=vbp}
N 180 -240 260 -240 {lab=vbpc}
N 180 -120 260 -120 {lab=vbnc}
N 180 0 360 0 {lab=inn}
N 180 120 260 120 {lab=vbnt}
N 180 240 360 240 {lab=outn}
C {lab_pin.sym} 260 -360 0 1 {name=l7 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 260 -240 0 1 {name=l8 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 260 -120 0 1 {name=l9 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 260 120 0 1 {name=l10 sig_type=std_logic lab=vbnt}
T {load, l 1 for gain,
w 30 for low vdsat at full swing at 1.62 v} 460 -380 0 0 0.2 0.2 {}
T {pfet cascode, minimum lvt length,
w 20 for low vdsat at full swing} 460 -260 0 0 0.2 0.2 {}
T {nfet cascode, l 2.6 sets the second pole,
pm 72 to 73.5 deg on the extracted core} 460 -140 0 0 0.2 0.2 {}
T {input pair, gm/id near 17 at 20 ua a unit,
l 0.4 for gain} 460 -20 0 0 0.2 0.2 {}
T {tail cascode, l 0.5 keeps the cmfb node pole
above the cm crossover while sampling} 460 100 0 0 0.2 0.2 {}
T {triode cmfb, vds 0.05 v, so a full-swing
low output stays in triode} 460 220 0 0 0.2 0.2 {}
