v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=iref}
C {opin.sym} -600 -380 0 0 {name=p2 lab=vcmi}
C {opin.sym} -600 -360 0 0 {name=p3 lab=vbp}
C {opin.sym} -600 -340 0 0 {name=p4 lab=vbpc}
C {opin.sym} -600 -320 0 0 {name=p5 lab=vbnc}
C {opin.sym} -600 -300 0 0 {name=p6 lab=vbnt}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=vcm}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=vss}
T {reference mirror} -200 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 300 0 0 {name=M1 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 270 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -220 300 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} -180 330 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 300 0 0 {name=l4 sig_type=std_logic lab=vss}
T {10 ua reference} -160 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l5 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -20 300 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 330 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l8 sig_type=std_logic lab=vss}
T {1:1, 10 ua} 40 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M3 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 180 300 0 0 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} 220 330 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l12 sig_type=std_logic lab=vss}
T {two sinks give 20 ua} 240 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M4 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 280 300 0 0 {name=l14 sig_type=std_logic lab=iref}
C {lab_pin.sym} 320 330 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l16 sig_type=std_logic lab=vss}
T {second sink} 340 290 0 0 0.15 0.15 {}
T {low-voltage cascode for the pfet stack} 0 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M5 W=3 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l17 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -20 -300 0 0 {name=l18 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 -330 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -300 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {weak diode, vsd of the load near 0.25 v} 40 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=M6 W=15 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -270 0 0 {name=l21 sig_type=std_logic lab=pa}
C {lab_pin.sym} 180 -300 0 0 {name=l22 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 -330 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -300 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {one ota unit} 240 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -180 0 0 {name=M7 W=10 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -150 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 180 -180 0 0 {name=l26 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 220 -210 0 0 {name=l27 sig_type=std_logic lab=pa}
C {lab_pin.sym} 220 -180 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {ota cascode unit} 240 -190 0 0 0.15 0.15 {}
T {vcmi: replica of one half of the ota, tail node raised for the tail cascode} 500 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=M8 W=15 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -270 0 0 {name=l29 sig_type=std_logic lab=pb}
C {lab_pin.sym} 480 -300 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 520 -330 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -300 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {ota load unit} 540 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -180 0 0 {name=M9 W=10 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -150 0 0 {name=l33 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 480 -180 0 0 {name=l34 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 520 -210 0 0 {name=l35 sig_type=std_logic lab=pb}
C {lab_pin.sym} 520 -180 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {ota cascode unit} 540 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -60 0 0 {name=M10 W=18 L=2.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -90 0 0 {name=l37 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 480 -60 0 0 {name=l38 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 520 -30 0 0 {name=l39 sig_type=std_logic lab=nb}
C {lab_pin.sym} 520 -60 0 0 {name=l40 sig_type=std_logic lab=vss}
T {ota cascode unit} 540 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 60 0 0 {name=M11 W=8 L=0.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l41 sig_type=std_logic lab=nb}
C {lab_pin.sym} 480 60 0 0 {name=l42 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 520 90 0 0 {name=l43 sig_type=std_logic lab=tb}
C {lab_pin.sym} 520 60 0 0 {name=l44 sig_type=std_logic lab=vss}
T {input unit, gate on the cascode drain} 540 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 200 0 0 {name=R1 L=9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 170 0 0 {name=l45 sig_type=std_logic lab=tb}
C {lab_pin.sym} 520 230 0 0 {name=l46 sig_type=std_logic lab=rb}
C {lab_pin.sym} 500 200 0 0 {name=l47 sig_type=std_logic lab=vss}
T {the drop at one unit current is the vds of the ota tail cascode} 560 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 320 0 0 {name=M12 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 290 0 0 {name=l48 sig_type=std_logic lab=rb}
C {lab_pin.sym} 480 320 0 0 {name=l49 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 520 350 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 320 0 0 {name=l51 sig_type=std_logic lab=vss}
T {ota triode unit at vcm} 540 310 0 0 0.15 0.15 {}
T {vbnc: weak diode over the raised tail replica} 800 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=M13 W=15 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -270 0 0 {name=l52 sig_type=std_logic lab=pc}
C {lab_pin.sym} 780 -300 0 0 {name=l53 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 -330 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -300 0 0 {name=l55 sig_type=std_logic lab=vdd}
T {ota load unit} 840 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -180 0 0 {name=M14 W=10 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -150 0 0 {name=l56 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 780 -180 0 0 {name=l57 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 820 -210 0 0 {name=l58 sig_type=std_logic lab=pc}
C {lab_pin.sym} 820 -180 0 0 {name=l59 sig_type=std_logic lab=vdd}
T {ota cascode unit} 840 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -60 0 0 {name=M15 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -90 0 0 {name=l60 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 780 -60 0 0 {name=l61 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 820 -30 0 0 {name=l62 sig_type=std_logic lab=tc}
C {lab_pin.sym} 820 -60 0 0 {name=l63 sig_type=std_logic lab=vss}
T {weak diode, input vds near 0.2 v} 840 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 200 0 0 {name=R2 L=9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 820 170 0 0 {name=l64 sig_type=std_logic lab=tc}
C {lab_pin.sym} 820 230 0 0 {name=l65 sig_type=std_logic lab=rc}
C {lab_pin.sym} 800 200 0 0 {name=l66 sig_type=std_logic lab=vss}
T {same drop as the vcmi replica} 860 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 320 0 0 {name=M16 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=l67 sig_type=std_logic lab=rc}
C {lab_pin.sym} 780 320 0 0 {name=l68 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 820 350 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 320 0 0 {name=l70 sig_type=std_logic lab=vss}
T {ota triode unit at vcm} 840 310 0 0 0.15 0.15 {}
T {vbnt: low-voltage replica of the tail cascode over one triode unit} 1100 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -300 0 0 {name=M17 W=15 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -270 0 0 {name=l71 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1080 -300 0 0 {name=l72 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1120 -330 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -300 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {ota load unit} 1140 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -180 0 0 {name=M18 W=10 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -150 0 0 {name=l75 sig_type=std_logic lab=vbnt}
C {lab_pin.sym} 1080 -180 0 0 {name=l76 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1120 -210 0 0 {name=l77 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1120 -180 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {ota cascode unit} 1140 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 60 0 0 {name=M19 W=8 L=0.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 30 0 0 {name=l79 sig_type=std_logic lab=vbnt}
C {lab_pin.sym} 1080 60 0 0 {name=l80 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1120 90 0 0 {name=l81 sig_type=std_logic lab=td}
C {lab_pin.sym} 1120 60 0 0 {name=l82 sig_type=std_logic lab=vss}
T {input unit at vcmi puts the cascode drain on the ota tail voltage} 1140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 180 0 0 {name=M20 W=20 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 150 0 0 {name=l83 sig_type=std_logic lab=td}
C {lab_pin.sym} 1080 180 0 0 {name=l84 sig_type=std_logic lab=vbnt}
C {lab_pin.sym} 1120 210 0 0 {name=l85 sig_type=std_logic lab=cd}
C {lab_pin.sym} 1120 180 0 0 {name=l86 sig_type=std_logic lab=vss}
T {one ota tail cascode unit, gate on the branch output} 1140 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 300 0 0 {name=M21 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 270 0 0 {name=l87 sig_type=std_logic lab=cd}
C {lab_pin.sym} 1080 300 0 0 {name=l88 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1120 330 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 300 0 0 {name=l90 sig_type=std_logic lab=vss}
T {triode unit at vcm, so the ota outputs settle at vcm} 1140 290 0 0 0.15 0.15 {}
T {decoupling} 1400 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -300 0 0 {name=M22 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -270 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -300 0 0 {name=l92 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1420 -330 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -300 0 0 {name=l94 sig_type=std_logic lab=vdd}
T {about 0.8 pf} 1440 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -300 0 0 {name=M23 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -270 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -300 0 0 {name=l96 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1620 -330 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -300 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 60 0 0 {name=M24 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 60 0 0 {name=l100 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1420 90 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 60 0 0 {name=l102 sig_type=std_logic lab=vss}
T {vbnc recovers with a 50 ns time constant, so its kicks are kept small} 1440 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 60 0 0 {name=M25 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 60 0 0 {name=l104 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1620 90 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 60 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 60 0 0 {name=M26 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 60 0 0 {name=l108 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1820 90 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 60 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 60 0 0 {name=M27 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 60 0 0 {name=l112 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2020 90 0 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 60 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 300 0 0 {name=M28 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 300 0 0 {name=l116 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1420 330 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 300 0 0 {name=l118 sig_type=std_logic lab=vss}
T {vcmi takes the top-plate charge} 1440 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 300 0 0 {name=M29 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 300 0 0 {name=l120 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1620 330 0 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 300 0 0 {name=M30 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 300 0 0 {name=l124 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1820 330 0 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 300 0 0 {name=M31 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 300 0 0 {name=l128 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 2020 330 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 540 0 0 {name=M32 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 510 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 540 0 0 {name=l132 sig_type=std_logic lab=vbnt}
C {lab_pin.sym} 1420 570 0 0 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 540 0 0 {name=l134 sig_type=std_logic lab=vss}
T {the ota tail swing kicks vbnt through the cascode gates, so it is held hard} 1440 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 540 0 0 {name=M33 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 510 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 540 0 0 {name=l136 sig_type=std_logic lab=vbnt}
C {lab_pin.sym} 1620 570 0 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 540 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 540 0 0 {name=M34 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 510 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 540 0 0 {name=l140 sig_type=std_logic lab=vbnt}
C {lab_pin.sym} 1820 570 0 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 540 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 540 0 0 {name=M35 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 510 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 540 0 0 {name=l144 sig_type=std_logic lab=vbnt}
C {lab_pin.sym} 2020 570 0 0 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 540 0 0 {name=l146 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 540 0 0 {name=M36 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 510 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 540 0 0 {name=l148 sig_type=std_logic lab=vbnt}
C {lab_pin.sym} 2220 570 0 0 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 540 0 0 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 540 0 0 {name=M37 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 510 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 540 0 0 {name=l152 sig_type=std_logic lab=vbnt}
C {lab_pin.sym} 2420 570 0 0 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 540 0 0 {name=l154 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 540 0 0 {name=M38 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 510 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 540 0 0 {name=l156 sig_type=std_logic lab=vbnt}
C {lab_pin.sym} 2620 570 0 0 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 540 0 0 {name=l158 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 540 0 0 {name=M39 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 510 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2780 540 0 0 {name=l160 sig_type=std_logic lab=vbnt}
C {lab_pin.sym} 2820 570 0 0 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 540 0 0 {name=l162 sig_type=std_logic lab=vss}
