v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -900 -580 0 0 {name=p2 lab=inn}
C {opin.sym} -900 -560 0 0 {name=p3 lab=oap}
C {opin.sym} -900 -540 0 0 {name=p4 lab=oan}
C {ipin.sym} -900 -520 0 0 {name=p5 lab=outp}
C {ipin.sym} -900 -500 0 0 {name=p6 lab=outn}
C {ipin.sym} -900 -480 0 0 {name=p7 lab=vrefp}
C {ipin.sym} -900 -460 0 0 {name=p8 lab=vrefn}
C {ipin.sym} -900 -440 0 0 {name=p9 lab=vcm}
C {ipin.sym} -900 -420 0 0 {name=p10 lab=vcalh}
C {ipin.sym} -900 -400 0 0 {name=p11 lab=vcall}
C {ipin.sym} -900 -380 0 0 {name=p12 lab=vcmi}
C {ipin.sym} -900 -360 0 0 {name=p13 lab=vbp}
C {ipin.sym} -900 -340 0 0 {name=p14 lab=vbpc}
C {ipin.sym} -900 -320 0 0 {name=p15 lab=vbnc}
C {ipin.sym} -900 -300 0 0 {name=p16 lab=vbnt}
C {ipin.sym} -900 -280 0 0 {name=p17 lab=smp}
C {ipin.sym} -900 -260 0 0 {name=p18 lab=smp_b}
C {ipin.sym} -900 -240 0 0 {name=p19 lab=top}
C {ipin.sym} -900 -220 0 0 {name=p20 lab=top_b}
C {ipin.sym} -900 -200 0 0 {name=p21 lab=amp}
C {ipin.sym} -900 -180 0 0 {name=p22 lab=amp_b}
C {ipin.sym} -900 -160 0 0 {name=p23 lab=smpi}
C {ipin.sym} -900 -140 0 0 {name=p24 lab=smpi_b}
C {ipin.sym} -900 -120 0 0 {name=p25 lab=scp}
C {ipin.sym} -900 -100 0 0 {name=p26 lab=scp_b}
C {ipin.sym} -900 -80 0 0 {name=p27 lab=scn}
C {ipin.sym} -900 -60 0 0 {name=p28 lab=scn_b}
C {ipin.sym} -900 -40 0 0 {name=p29 lab=dp}
C {ipin.sym} -900 -20 0 0 {name=p30 lab=dp_b}
C {ipin.sym} -900 0 0 0 {name=p31 lab=dn}
C {ipin.sym} -900 20 0 0 {name=p32 lab=dn_b}
C {ipin.sym} -900 40 0 0 {name=p33 lab=dz}
C {ipin.sym} -900 60 0 0 {name=p34 lab=dz_b}
C {iopin.sym} -900 80 0 0 {name=p35 lab=vdd}
C {iopin.sym} -900 100 0 0 {name=p36 lab=vss}
C {ota.sym} -500 700 0 0 {name=x1}
C {lab_pin.sym} -600 580 0 0 {name=l1 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -600 600 0 0 {name=l2 sig_type=std_logic lab=sump}
C {lab_pin.sym} -600 620 0 0 {name=l3 sig_type=std_logic lab=oap}
C {lab_pin.sym} -600 640 0 0 {name=l4 sig_type=std_logic lab=oan}
C {lab_pin.sym} -600 660 0 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} -600 680 0 0 {name=l6 sig_type=std_logic lab=outn}
C {lab_pin.sym} -600 700 0 0 {name=l7 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -600 720 0 0 {name=l8 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -600 740 0 0 {name=l9 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} -600 760 0 0 {name=l10 sig_type=std_logic lab=vbnt}
C {lab_pin.sym} -600 780 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 800 0 0 {name=l12 sig_type=std_logic lab=vss}
T {sump drives oap through the inn gate, so feedback is negative} -650 820 0 0 0.2 0.2 {}
T {p side: cs 7 units, cf 5 units, top plates on sump} 0 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -500 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -530 0 0 {name=l13 sig_type=std_logic lab=sump}
C {lab_pin.sym} 0 -470 0 0 {name=l14 sig_type=std_logic lab=csbp}
T {20 ff unit, 3 x 3 um; 240 ff a side holds kt/c noise near 0.13 mv} 40 -510 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -500 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 80 -530 0 0 {name=l15 sig_type=std_logic lab=sump}
C {lab_pin.sym} 80 -470 0 0 {name=l16 sig_type=std_logic lab=csbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -500 0 0 {name=C3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 -530 0 0 {name=l17 sig_type=std_logic lab=sump}
C {lab_pin.sym} 160 -470 0 0 {name=l18 sig_type=std_logic lab=csbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -500 0 0 {name=C4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 -530 0 0 {name=l19 sig_type=std_logic lab=sump}
C {lab_pin.sym} 240 -470 0 0 {name=l20 sig_type=std_logic lab=csbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -500 0 0 {name=C5 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 -530 0 0 {name=l21 sig_type=std_logic lab=sump}
C {lab_pin.sym} 320 -470 0 0 {name=l22 sig_type=std_logic lab=csbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -500 0 0 {name=C6 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -530 0 0 {name=l23 sig_type=std_logic lab=sump}
C {lab_pin.sym} 400 -470 0 0 {name=l24 sig_type=std_logic lab=csbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -500 0 0 {name=C7 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -530 0 0 {name=l25 sig_type=std_logic lab=sump}
C {lab_pin.sym} 480 -470 0 0 {name=l26 sig_type=std_logic lab=csbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -500 0 0 {name=C8 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -530 0 0 {name=l27 sig_type=std_logic lab=sump}
C {lab_pin.sym} 700 -470 0 0 {name=l28 sig_type=std_logic lab=cfbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -500 0 0 {name=C9 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 -530 0 0 {name=l29 sig_type=std_logic lab=sump}
C {lab_pin.sym} 780 -470 0 0 {name=l30 sig_type=std_logic lab=cfbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -500 0 0 {name=C10 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 860 -530 0 0 {name=l31 sig_type=std_logic lab=sump}
C {lab_pin.sym} 860 -470 0 0 {name=l32 sig_type=std_logic lab=cfbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -500 0 0 {name=C11 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 -530 0 0 {name=l33 sig_type=std_logic lab=sump}
C {lab_pin.sym} 940 -470 0 0 {name=l34 sig_type=std_logic lab=cfbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -500 0 0 {name=C12 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 0 {name=l35 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1020 -470 0 0 {name=l36 sig_type=std_logic lab=cfbp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=M1 W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l37 sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 -300 0 0 {name=l38 sig_type=std_logic lab=smp}
C {lab_pin.sym} 20 -270 0 0 {name=l39 sig_type=std_logic lab=cfbp}
C {lab_pin.sym} 20 -300 0 0 {name=l40 sig_type=std_logic lab=vss}
T {input to cf, 0.4 kohm at ss_cold} 40 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -300 0 0 {name=M2 W=12 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 -270 0 0 {name=l41 sig_type=std_logic lab=cfbp}
C {lab_pin.sym} 100 -300 0 0 {name=l42 sig_type=std_logic lab=smp_b}
C {lab_pin.sym} 140 -330 0 0 {name=l43 sig_type=std_logic lab=inp}
C {lab_pin.sym} 140 -300 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -300 0 0 {name=M3 W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l45 sig_type=std_logic lab=inp}
C {lab_pin.sym} 280 -300 0 0 {name=l46 sig_type=std_logic lab=smpi}
C {lab_pin.sym} 320 -270 0 0 {name=l47 sig_type=std_logic lab=csbp}
C {lab_pin.sym} 320 -300 0 0 {name=l48 sig_type=std_logic lab=vss}
T {input to cs, keeps the load zero of the previous stage above 500 mhz} 340 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -300 0 0 {name=M4 W=12 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -270 0 0 {name=l49 sig_type=std_logic lab=csbp}
C {lab_pin.sym} 400 -300 0 0 {name=l50 sig_type=std_logic lab=smpi_b}
C {lab_pin.sym} 440 -330 0 0 {name=l51 sig_type=std_logic lab=inp}
C {lab_pin.sym} 440 -300 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -300 0 0 {name=M5 W=16 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l53 sig_type=std_logic lab=sump}
C {lab_pin.sym} 580 -300 0 0 {name=l54 sig_type=std_logic lab=top}
C {lab_pin.sym} 620 -270 0 0 {name=l55 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 620 -300 0 0 {name=l56 sig_type=std_logic lab=vss}
T {top plate, opens first, cmos for vcmi 0.95 v at ss_cold, p twice n cancels charge} 640 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -300 0 0 {name=M6 W=32 L=0.35 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -270 0 0 {name=l57 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 700 -300 0 0 {name=l58 sig_type=std_logic lab=top_b}
C {lab_pin.sym} 740 -330 0 0 {name=l59 sig_type=std_logic lab=sump}
C {lab_pin.sym} 740 -300 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -300 0 0 {name=M7 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l61 sig_type=std_logic lab=cfbp}
C {lab_pin.sym} 780 -300 0 0 {name=l62 sig_type=std_logic lab=amp}
C {lab_pin.sym} 820 -270 0 0 {name=l63 sig_type=std_logic lab=outp}
C {lab_pin.sym} 820 -300 0 0 {name=l64 sig_type=std_logic lab=vss}
T {flip around, ron x cf under 50 ps} 840 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -300 0 0 {name=M8 W=6 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -270 0 0 {name=l65 sig_type=std_logic lab=outp}
C {lab_pin.sym} 900 -300 0 0 {name=l66 sig_type=std_logic lab=amp_b}
C {lab_pin.sym} 940 -330 0 0 {name=l67 sig_type=std_logic lab=cfbp}
C {lab_pin.sym} 940 -300 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=M9 W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l69 sig_type=std_logic lab=csbp}
C {lab_pin.sym} -20 -100 0 0 {name=l70 sig_type=std_logic lab=scp}
C {lab_pin.sym} 20 -70 0 0 {name=l71 sig_type=std_logic lab=vcalh}
C {lab_pin.sym} 20 -100 0 0 {name=l72 sig_type=std_logic lab=vss}
T {calibration, sign 0, same size as the input gates} 40 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -100 0 0 {name=M10 W=12 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 -70 0 0 {name=l73 sig_type=std_logic lab=vcalh}
C {lab_pin.sym} 100 -100 0 0 {name=l74 sig_type=std_logic lab=scp_b}
C {lab_pin.sym} 140 -130 0 0 {name=l75 sig_type=std_logic lab=csbp}
C {lab_pin.sym} 140 -100 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -100 0 0 {name=M11 W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l77 sig_type=std_logic lab=csbp}
C {lab_pin.sym} 280 -100 0 0 {name=l78 sig_type=std_logic lab=scn}
C {lab_pin.sym} 320 -70 0 0 {name=l79 sig_type=std_logic lab=vcall}
C {lab_pin.sym} 320 -100 0 0 {name=l80 sig_type=std_logic lab=vss}
T {calibration, sign 1} 340 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -100 0 0 {name=M12 W=12 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -70 0 0 {name=l81 sig_type=std_logic lab=vcall}
C {lab_pin.sym} 400 -100 0 0 {name=l82 sig_type=std_logic lab=scn_b}
C {lab_pin.sym} 440 -130 0 0 {name=l83 sig_type=std_logic lab=csbp}
C {lab_pin.sym} 440 -100 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=M13 W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -70 0 0 {name=l85 sig_type=std_logic lab=csbp}
C {lab_pin.sym} 580 -100 0 0 {name=l86 sig_type=std_logic lab=dp_b}
C {lab_pin.sym} 620 -130 0 0 {name=l87 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 620 -100 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {to vrefp, ron x cs near 40 ps} 640 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 -100 0 0 {name=M14 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 -130 0 0 {name=l89 sig_type=std_logic lab=csbp}
C {lab_pin.sym} 730 -100 0 0 {name=l90 sig_type=std_logic lab=dn}
C {lab_pin.sym} 770 -70 0 0 {name=l91 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 770 -100 0 0 {name=l92 sig_type=std_logic lab=vss}
T {to vrefn} 790 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -100 0 0 {name=M15 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l93 sig_type=std_logic lab=csbp}
C {lab_pin.sym} 880 -100 0 0 {name=l94 sig_type=std_logic lab=dz}
C {lab_pin.sym} 920 -70 0 0 {name=l95 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 920 -100 0 0 {name=l96 sig_type=std_logic lab=vss}
T {to vcm, sized as the reference switches} 940 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 -100 0 0 {name=M16 W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1040 -70 0 0 {name=l97 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1000 -100 0 0 {name=l98 sig_type=std_logic lab=dz_b}
C {lab_pin.sym} 1040 -130 0 0 {name=l99 sig_type=std_logic lab=csbp}
C {lab_pin.sym} 1040 -100 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {capa.sym} 1300 -500 0 0 {name=Cw1 m=1 value=15f}
C {lab_pin.sym} 1300 -530 0 0 {name=l101 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1300 -470 0 0 {name=l102 sig_type=std_logic lab=vss}
T {summing node and top-plate wiring} 1320 -510 0 0 0.15 0.15 {}
C {capa.sym} 1400 -500 0 0 {name=Cw2 m=1 value=20f}
C {lab_pin.sym} 1400 -530 0 0 {name=l103 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1400 -470 0 0 {name=l104 sig_type=std_logic lab=vss}
T {output wiring to the next stage} 1420 -510 0 0 0.15 0.15 {}
T {n side: cs 7 units, cf 5 units, top plates on sumn} 0 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C13 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l105 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 0 430 0 0 {name=l106 sig_type=std_logic lab=csbn}
T {20 ff unit, 3 x 3 um; 240 ff a side holds kt/c noise near 0.13 mv} 40 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 400 0 0 {name=C14 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 80 370 0 0 {name=l107 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 80 430 0 0 {name=l108 sig_type=std_logic lab=csbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 400 0 0 {name=C15 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 370 0 0 {name=l109 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 160 430 0 0 {name=l110 sig_type=std_logic lab=csbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 400 0 0 {name=C16 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 370 0 0 {name=l111 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 240 430 0 0 {name=l112 sig_type=std_logic lab=csbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 400 0 0 {name=C17 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l113 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 320 430 0 0 {name=l114 sig_type=std_logic lab=csbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=C18 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l115 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 400 430 0 0 {name=l116 sig_type=std_logic lab=csbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 400 0 0 {name=C19 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 370 0 0 {name=l117 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 480 430 0 0 {name=l118 sig_type=std_logic lab=csbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 400 0 0 {name=C20 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 370 0 0 {name=l119 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 700 430 0 0 {name=l120 sig_type=std_logic lab=cfbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 400 0 0 {name=C21 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 370 0 0 {name=l121 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 780 430 0 0 {name=l122 sig_type=std_logic lab=cfbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 400 0 0 {name=C22 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 860 370 0 0 {name=l123 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 860 430 0 0 {name=l124 sig_type=std_logic lab=cfbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 400 0 0 {name=C23 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 370 0 0 {name=l125 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 940 430 0 0 {name=l126 sig_type=std_logic lab=cfbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 400 0 0 {name=C24 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l127 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1020 430 0 0 {name=l128 sig_type=std_logic lab=cfbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M17 W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l129 sig_type=std_logic lab=inn}
C {lab_pin.sym} -20 600 0 0 {name=l130 sig_type=std_logic lab=smp}
C {lab_pin.sym} 20 630 0 0 {name=l131 sig_type=std_logic lab=cfbn}
C {lab_pin.sym} 20 600 0 0 {name=l132 sig_type=std_logic lab=vss}
T {input to cf, 0.4 kohm at ss_cold} 40 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 600 0 0 {name=M18 W=12 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 630 0 0 {name=l133 sig_type=std_logic lab=cfbn}
C {lab_pin.sym} 100 600 0 0 {name=l134 sig_type=std_logic lab=smp_b}
C {lab_pin.sym} 140 570 0 0 {name=l135 sig_type=std_logic lab=inn}
C {lab_pin.sym} 140 600 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 600 0 0 {name=M19 W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l137 sig_type=std_logic lab=inn}
C {lab_pin.sym} 280 600 0 0 {name=l138 sig_type=std_logic lab=smpi}
C {lab_pin.sym} 320 630 0 0 {name=l139 sig_type=std_logic lab=csbn}
C {lab_pin.sym} 320 600 0 0 {name=l140 sig_type=std_logic lab=vss}
T {input to cs, keeps the load zero of the previous stage above 500 mhz} 340 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 600 0 0 {name=M20 W=12 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 630 0 0 {name=l141 sig_type=std_logic lab=csbn}
C {lab_pin.sym} 400 600 0 0 {name=l142 sig_type=std_logic lab=smpi_b}
C {lab_pin.sym} 440 570 0 0 {name=l143 sig_type=std_logic lab=inn}
C {lab_pin.sym} 440 600 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=M21 W=16 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l145 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 580 600 0 0 {name=l146 sig_type=std_logic lab=top}
C {lab_pin.sym} 620 630 0 0 {name=l147 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 620 600 0 0 {name=l148 sig_type=std_logic lab=vss}
T {top plate, opens first, cmos for vcmi 0.95 v at ss_cold, p twice n cancels charge} 640 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 600 0 0 {name=M22 W=32 L=0.35 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 630 0 0 {name=l149 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 700 600 0 0 {name=l150 sig_type=std_logic lab=top_b}
C {lab_pin.sym} 740 570 0 0 {name=l151 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 740 600 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=M23 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l153 sig_type=std_logic lab=cfbn}
C {lab_pin.sym} 780 600 0 0 {name=l154 sig_type=std_logic lab=amp}
C {lab_pin.sym} 820 630 0 0 {name=l155 sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 600 0 0 {name=l156 sig_type=std_logic lab=vss}
T {flip around, ron x cf under 50 ps} 840 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 600 0 0 {name=M24 W=6 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 630 0 0 {name=l157 sig_type=std_logic lab=outn}
C {lab_pin.sym} 900 600 0 0 {name=l158 sig_type=std_logic lab=amp_b}
C {lab_pin.sym} 940 570 0 0 {name=l159 sig_type=std_logic lab=cfbn}
C {lab_pin.sym} 940 600 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=M25 W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l161 sig_type=std_logic lab=csbn}
C {lab_pin.sym} -20 800 0 0 {name=l162 sig_type=std_logic lab=scp}
C {lab_pin.sym} 20 830 0 0 {name=l163 sig_type=std_logic lab=vcall}
C {lab_pin.sym} 20 800 0 0 {name=l164 sig_type=std_logic lab=vss}
T {calibration, sign 0, same size as the input gates} 40 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 800 0 0 {name=M26 W=12 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 830 0 0 {name=l165 sig_type=std_logic lab=vcall}
C {lab_pin.sym} 100 800 0 0 {name=l166 sig_type=std_logic lab=scp_b}
C {lab_pin.sym} 140 770 0 0 {name=l167 sig_type=std_logic lab=csbn}
C {lab_pin.sym} 140 800 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 800 0 0 {name=M27 W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l169 sig_type=std_logic lab=csbn}
C {lab_pin.sym} 280 800 0 0 {name=l170 sig_type=std_logic lab=scn}
C {lab_pin.sym} 320 830 0 0 {name=l171 sig_type=std_logic lab=vcalh}
C {lab_pin.sym} 320 800 0 0 {name=l172 sig_type=std_logic lab=vss}
T {calibration, sign 1} 340 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 800 0 0 {name=M28 W=12 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 830 0 0 {name=l173 sig_type=std_logic lab=vcalh}
C {lab_pin.sym} 400 800 0 0 {name=l174 sig_type=std_logic lab=scn_b}
C {lab_pin.sym} 440 770 0 0 {name=l175 sig_type=std_logic lab=csbn}
C {lab_pin.sym} 440 800 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 800 0 0 {name=M29 W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l177 sig_type=std_logic lab=csbn}
C {lab_pin.sym} 580 800 0 0 {name=l178 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 620 770 0 0 {name=l179 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 620 800 0 0 {name=l180 sig_type=std_logic lab=vdd}
T {to vrefp, ron x cs near 40 ps} 640 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 800 0 0 {name=M30 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 770 0 0 {name=l181 sig_type=std_logic lab=csbn}
C {lab_pin.sym} 730 800 0 0 {name=l182 sig_type=std_logic lab=dp}
C {lab_pin.sym} 770 830 0 0 {name=l183 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 770 800 0 0 {name=l184 sig_type=std_logic lab=vss}
T {to vrefn} 790 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 800 0 0 {name=M31 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l185 sig_type=std_logic lab=csbn}
C {lab_pin.sym} 880 800 0 0 {name=l186 sig_type=std_logic lab=dz}
C {lab_pin.sym} 920 830 0 0 {name=l187 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 920 800 0 0 {name=l188 sig_type=std_logic lab=vss}
T {to vcm, sized as the reference switches} 940 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 800 0 0 {name=M32 W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1040 830 0 0 {name=l189 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1000 800 0 0 {name=l190 sig_type=std_logic lab=dz_b}
C {lab_pin.sym} 1040 770 0 0 {name=l191 sig_type=std_logic lab=csbn}
C {lab_pin.sym} 1040 800 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {capa.sym} 1300 400 0 0 {name=Cw3 m=1 value=15f}
C {lab_pin.sym} 1300 370 0 0 {name=l193 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1300 430 0 0 {name=l194 sig_type=std_logic lab=vss}
T {summing node and top-plate wiring} 1320 390 0 0 0.15 0.15 {}
C {capa.sym} 1400 400 0 0 {name=Cw4 m=1 value=20f}
C {lab_pin.sym} 1400 370 0 0 {name=l195 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1400 430 0 0 {name=l196 sig_type=std_logic lab=vss}
T {output wiring to the next stage} 1420 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1100 0 0 {name=M33 W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l197 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 1100 0 0 {name=l198 sig_type=std_logic lab=smp}
C {lab_pin.sym} 20 1130 0 0 {name=l199 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 1100 0 0 {name=l200 sig_type=std_logic lab=vss}
T {output reset, shorts the ota outputs while sampling} 40 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 1100 0 0 {name=M34 W=12 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 1130 0 0 {name=l201 sig_type=std_logic lab=outn}
C {lab_pin.sym} 100 1100 0 0 {name=l202 sig_type=std_logic lab=smp_b}
C {lab_pin.sym} 140 1070 0 0 {name=l203 sig_type=std_logic lab=outp}
C {lab_pin.sym} 140 1100 0 0 {name=l204 sig_type=std_logic lab=vdd}
