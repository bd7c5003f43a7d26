v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 2 -1620 -1020 1780 -1020 {}
L 2 1780 -1020 1780 1020 {}
L 2 1780 1020 -1620 1020 {}
L 2 -1620 1020 -1620 -1020 {}
C {ipin.sym} -1500 -760 0 0 {name=p1 lab=inp}
C {ipin.sym} -1500 760 0 0 {name=p2 lab=inn}
C {opin.sym} 1080 -60 0 0 {name=p3 lab=oap}
C {opin.sym} 1080 60 0 0 {name=p4 lab=oan}
C {ipin.sym} 1660 -100 0 1 {name=p5 lab=outp}
C {ipin.sym} 1660 100 0 1 {name=p6 lab=outn}
C {ipin.sym} -1450 -180 0 0 {name=p7 lab=vrefp}
C {ipin.sym} -1450 -140 0 0 {name=p8 lab=vrefn}
C {ipin.sym} -1450 -100 0 0 {name=p9 lab=vcm}
C {ipin.sym} -1450 -60 0 0 {name=p10 lab=vcalh}
C {ipin.sym} -1450 -20 0 0 {name=p11 lab=vcall}
C {ipin.sym} -1450 20 0 0 {name=p12 lab=vcmi}
C {ipin.sym} -1450 60 0 0 {name=p13 lab=vbp}
C {ipin.sym} -1450 100 0 0 {name=p14 lab=vbpc}
C {ipin.sym} -1450 140 0 0 {name=p15 lab=vbnc}
C {ipin.sym} -1450 180 0 0 {name=p16 lab=vbnt}
C {ipin.sym} -1200 -180 0 0 {name=p17 lab=smp}
C {ipin.sym} -1200 -140 0 0 {name=p18 lab=smp_b}
C {ipin.sym} -1200 -100 0 0 {name=p19 lab=top}
C {ipin.sym} -1200 -60 0 0 {name=p20 lab=top_b}
C {ipin.sym} -1200 -20 0 0 {name=p21 lab=amp}
C {ipin.sym} -1200 20 0 0 {name=p22 lab=amp_b}
C {ipin.sym} -1200 60 0 0 {name=p23 lab=smpi}
C {ipin.sym} -1200 100 0 0 {name=p24 lab=smpi_b}
C {ipin.sym} -1200 140 0 0 {name=p25 lab=scp}
C {ipin.sym} -1200 180 0 0 {name=p26 lab=scp_b}
C {ipin.sym} -950 -180 0 0 {name=p27 lab=scn}
C {ipin.sym} -950 -140 0 0 {name=p28 lab=scn_b}
C {ipin.sym} -950 -100 0 0 {name=p29 lab=dp}
C {ipin.sym} -950 -60 0 0 {name=p30 lab=dp_b}
C {ipin.sym} -950 -20 0 0 {name=p31 lab=dn}
C {ipin.sym} -950 20 0 0 {name=p32 lab=dn_b}
C {ipin.sym} -950 60 0 0 {name=p33 lab=dz}
C {ipin.sym} -950 100 0 0 {name=p34 lab=dz_b}
C {iopin.sym} -950 140 0 1 {name=p35 lab=vdd}
C {iopin.sym} -950 180 0 1 {name=p36 lab=vss}
C {ota.sym} 860 0 0 0 {name=x1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -440 1 0 {name=C1,C2,C3,C4,C5,C6,C7 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -600 1 0 {name=C8,C9,C10,C11,C12 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -560 -630 0 0 {name=M1 W=6 L=0.15 nf=2 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -320 -630 0 1 {name=M2 W=12 L=0.35 nf=2 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1000 -630 0 0 {name=M3 W=6 L=0.15 nf=2 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -760 -630 0 1 {name=M4 W=12 L=0.35 nf=2 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 660 -570 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 900 -570 0 1 {name=M6 W=32 L=0.35 nf=8 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -220 -760 2 1 {name=M7 W=3 L=0.15 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 20 -760 2 0 {name=M8 W=6 L=0.35 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1420 -330 0 0 {name=M9 W=6 L=0.15 nf=2 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1180 -330 0 1 {name=M10 W=12 L=0.35 nf=2 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -980 -330 0 0 {name=M11 W=6 L=0.15 nf=2 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -740 -330 0 1 {name=M12 W=12 L=0.35 nf=2 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -520 -330 2 1 {name=M13 W=8 L=0.35 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -300 -330 0 0 {name=M14 W=4 L=0.15 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -80 -330 0 0 {name=M15 W=4 L=0.15 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 160 -330 0 1 {name=M16 W=8 L=0.35 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -520 -880 0 0 {name=C13,C14,C15,C16 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1400 -880 2 1 {name=M17 W=6 L=0.15 nf=2 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1160 -880 2 0 {name=M18 W=12 L=0.35 nf=2 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -960 -880 2 1 {name=M19 W=6 L=0.15 nf=2 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -720 -880 2 0 {name=M20 W=12 L=0.35 nf=2 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 440 1 1 {name=C17,C18,C19,C20,C21,C22,C23 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 1 1 {name=C24,C25,C26,C27,C28 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -560 630 2 1 {name=M21 W=6 L=0.15 nf=2 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -320 630 2 0 {name=M22 W=12 L=0.35 nf=2 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1000 630 2 1 {name=M23 W=6 L=0.15 nf=2 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -760 630 2 0 {name=M24 W=12 L=0.35 nf=2 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 660 570 2 1 {name=M25 W=4 L=0.15 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 900 570 2 0 {name=M26 W=32 L=0.35 nf=8 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -220 760 0 0 {name=M27 W=3 L=0.15 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 20 760 0 1 {name=M28 W=6 L=0.35 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1420 330 2 1 {name=M29 W=6 L=0.15 nf=2 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1180 330 2 0 {name=M30 W=12 L=0.35 nf=2 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -980 330 2 1 {name=M31 W=6 L=0.15 nf=2 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -740 330 2 0 {name=M32 W=12 L=0.35 nf=2 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -520 330 0 0 {name=M33 W=8 L=0.35 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -300 330 2 1 {name=M34 W=4 L=0.15 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -80 330 2 1 {name=M35 W=4 L=0.15 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 160 330 2 0 {name=M36 W=8 L=0.35 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -520 880 2 1 {name=C29,C30,C31,C32 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1400 880 0 0 {name=M37 W=6 L=0.15 nf=2 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1160 880 0 1 {name=M38 W=12 L=0.35 nf=2 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -960 880 0 0 {name=M39 W=6 L=0.15 nf=2 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -720 880 0 1 {name=M40 W=12 L=0.35 nf=2 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1260 0 0 0 {name=M41 W=6 L=0.15 nf=2 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1500 0 0 1 {name=M42 W=12 L=0.35 nf=2 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -1500 -760 -1380 -760 {lab=inp}
N -1380 -760 -980 -760 {lab=inp}
N -980 -760 -940 -760 {lab=inp}
N -940 -760 -540 -760 {lab=inp}
N -1380 -850 -1380 -760 {lab=inp}
N -1380 -850 -1180 -850 {lab=inp}
N -1380 -910 -1180 -910 {lab=calp}
N -1420 -880 -1440 -880 {lab=scp}
N -1140 -880 -1120 -880 {lab=scp_b}
C {lab_pin.sym} -1440 -880 0 0 {name=l1 sig_type=std_logic lab=scp}
C {lab_pin.sym} -1120 -880 0 1 {name=l2 sig_type=std_logic lab=scp_b}
N -940 -850 -940 -760 {lab=inp}
N -940 -850 -740 -850 {lab=inp}
N -940 -910 -740 -910 {lab=calp}
N -980 -880 -1000 -880 {lab=scn}
N -700 -880 -680 -880 {lab=scn_b}
C {lab_pin.sym} -1000 -880 0 0 {name=l3 sig_type=std_logic lab=scn}
C {lab_pin.sym} -680 -880 0 1 {name=l4 sig_type=std_logic lab=scn_b}
N -1180 -910 -940 -910 {lab=calp}
N -740 -910 -630 -910 {lab=calp}
N -630 -910 -520 -910 {lab=calp}
C {lab_wire.sym} -630 -910 0 0 {name=l5 sig_type=std_logic lab=calp}
N -520 -850 -520 -820 {lab=vss}
C {lab_pin.sym} -520 -820 0 0 {name=l6 sig_type=std_logic lab=vss}
N -980 -660 -980 -760 {lab=inp}
N -980 -660 -780 -660 {lab=inp}
N -980 -600 -780 -600 {lab=csbp}
N -1020 -630 -1040 -630 {lab=smpi}
N -740 -630 -720 -630 {lab=smpi_b}
C {lab_pin.sym} -1040 -630 0 0 {name=l7 sig_type=std_logic lab=smpi}
C {lab_pin.sym} -720 -630 0 1 {name=l8 sig_type=std_logic lab=smpi_b}
N -780 -600 -780 -440 {lab=csbp}
N -540 -760 -540 -660 {lab=inp}
N -540 -660 -340 -660 {lab=inp}
N -540 -600 -340 -600 {lab=cfbp}
N -580 -630 -600 -630 {lab=smp}
N -300 -630 -280 -630 {lab=smp_b}
C {lab_pin.sym} -600 -630 0 0 {name=l9 sig_type=std_logic lab=smp}
C {lab_pin.sym} -280 -630 0 1 {name=l10 sig_type=std_logic lab=smp_b}
N -340 -600 -200 -600 {lab=cfbp}
N -200 -600 -60 -600 {lab=cfbp}
N -60 -600 270 -600 {lab=cfbp}
C {lab_wire.sym} -60 -600 0 0 {name=l11 sig_type=std_logic lab=cfbp}
N -200 -730 -200 -600 {lab=cfbp}
N -200 -730 0 -730 {lab=cfbp}
N -200 -790 0 -790 {lab=outp}
N -240 -760 -260 -760 {lab=amp}
N 40 -760 60 -760 {lab=amp_b}
C {lab_pin.sym} -260 -760 0 0 {name=l12 sig_type=std_logic lab=amp}
C {lab_pin.sym} 60 -760 0 1 {name=l13 sig_type=std_logic lab=amp_b}
N 0 -790 1180 -790 {lab=outp}
N 1180 -790 1180 -100 {lab=outp}
N 330 -600 540 -600 {lab=sump}
N 540 -600 680 -600 {lab=sump}
N 540 -600 540 -440 {lab=sump}
N 330 -440 540 -440 {lab=sump}
N 540 -440 540 -60 {lab=sump}
N 540 -60 640 -60 {lab=sump}
N 640 -60 740 -60 {lab=sump}
C {lab_wire.sym} 640 -60 0 0 {name=l14 sig_type=std_logic lab=sump}
N 680 -600 880 -600 {lab=sump}
N 680 -540 880 -540 {lab=vcmi}
N 680 -540 680 -510 {lab=vcmi}
C {lab_pin.sym} 680 -510 0 0 {name=l15 sig_type=std_logic lab=vcmi}
N 640 -570 620 -570 {lab=top}
N 920 -570 940 -570 {lab=top_b}
C {lab_pin.sym} 620 -570 0 0 {name=l16 sig_type=std_logic lab=top}
C {lab_pin.sym} 940 -570 0 1 {name=l17 sig_type=std_logic lab=top_b}
N -1400 -440 -960 -440 {lab=csbp}
N -960 -440 -780 -440 {lab=csbp}
N -780 -440 -500 -440 {lab=csbp}
N -500 -440 -280 -440 {lab=csbp}
N -280 -440 -60 -440 {lab=csbp}
N -60 -440 -20 -440 {lab=csbp}
N -20 -440 270 -440 {lab=csbp}
C {lab_wire.sym} -20 -440 0 0 {name=l18 sig_type=std_logic lab=csbp}
N -1400 -360 -1400 -440 {lab=csbp}
N -1400 -360 -1200 -360 {lab=csbp}
N -1400 -300 -1200 -300 {lab=vcalh}
N -1400 -300 -1400 -270 {lab=vcalh}
C {lab_pin.sym} -1400 -270 0 0 {name=l19 sig_type=std_logic lab=vcalh}
N -1440 -330 -1460 -330 {lab=scp}
N -1160 -330 -1140 -330 {lab=scp_b}
C {lab_pin.sym} -1460 -330 0 0 {name=l20 sig_type=std_logic lab=scp}
C {lab_pin.sym} -1140 -330 0 1 {name=l21 sig_type=std_logic lab=scp_b}
N -960 -360 -960 -440 {lab=csbp}
N -960 -360 -760 -360 {lab=csbp}
N -960 -300 -760 -300 {lab=vcall}
N -960 -300 -960 -270 {lab=vcall}
C {lab_pin.sym} -960 -270 0 0 {name=l22 sig_type=std_logic lab=vcall}
N -1000 -330 -1020 -330 {lab=scn}
N -720 -330 -700 -330 {lab=scn_b}
C {lab_pin.sym} -1020 -330 0 0 {name=l23 sig_type=std_logic lab=scn}
C {lab_pin.sym} -700 -330 0 1 {name=l24 sig_type=std_logic lab=scn_b}
N -500 -360 -500 -440 {lab=csbp}
N -500 -300 -500 -270 {lab=vrefp}
C {lab_pin.sym} -500 -270 0 0 {name=l25 sig_type=std_logic lab=vrefp}
N -540 -330 -560 -330 {lab=dp_b}
C {lab_pin.sym} -560 -330 0 0 {name=l26 sig_type=std_logic lab=dp_b}
N -280 -360 -280 -440 {lab=csbp}
N -280 -300 -280 -270 {lab=vrefn}
C {lab_pin.sym} -280 -270 0 0 {name=l27 sig_type=std_logic lab=vrefn}
N -320 -330 -340 -330 {lab=dn}
C {lab_pin.sym} -340 -330 0 0 {name=l28 sig_type=std_logic lab=dn}
N -60 -360 -60 -440 {lab=csbp}
N -60 -360 140 -360 {lab=csbp}
N -60 -300 140 -300 {lab=vcm}
N -60 -300 -60 -270 {lab=vcm}
C {lab_pin.sym} -60 -270 0 0 {name=l29 sig_type=std_logic lab=vcm}
N -100 -330 -120 -330 {lab=dz}
N 180 -330 200 -330 {lab=dz_b}
C {lab_pin.sym} -120 -330 0 0 {name=l30 sig_type=std_logic lab=dz}
C {lab_pin.sym} 200 -330 0 1 {name=l31 sig_type=std_logic lab=dz_b}
N 980 -60 1080 -60 {lab=oap}
N 980 -100 1180 -100 {lab=outp}
N 1180 -100 1280 -100 {lab=outp}
N 1280 -100 1660 -100 {lab=outp}
N 860 -160 860 -190 {lab=vdd}
C {lab_pin.sym} 860 -190 0 0 {name=l32 sig_type=std_logic lab=vdd}
N 780 160 780 180 {lab=vbp}
N 820 160 820 180 {lab=vbpc}
N 860 160 860 180 {lab=vbnc}
N 900 160 900 180 {lab=vbnt}
N 940 160 940 180 {lab=vss}
C {lab_pin.sym} 780 180 3 0 {name=l33 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 180 3 0 {name=l34 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 860 180 3 0 {name=l35 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 900 180 3 0 {name=l36 sig_type=std_logic lab=vbnt}
C {lab_pin.sym} 940 180 3 0 {name=l37 sig_type=std_logic lab=vss}
N 1280 -30 1280 -100 {lab=outp}
N 1280 30 1280 100 {lab=outn}
N 1280 -30 1480 -30 {lab=outp}
N 1280 30 1480 30 {lab=outn}
N 1240 0 1220 0 {lab=smp}
N 1520 0 1540 0 {lab=smp_b}
C {lab_pin.sym} 1220 0 0 0 {name=l38 sig_type=std_logic lab=smp}
C {lab_pin.sym} 1540 0 0 1 {name=l39 sig_type=std_logic lab=smp_b}
N 980 60 1080 60 {lab=oan}
N 980 100 1180 100 {lab=outn}
N 1180 100 1280 100 {lab=outn}
N 1280 100 1660 100 {lab=outn}
N -1500 760 -1380 760 {lab=inn}
N -1380 760 -980 760 {lab=inn}
N -980 760 -940 760 {lab=inn}
N -940 760 -540 760 {lab=inn}
N -1380 850 -1380 760 {lab=inn}
N -1380 850 -1180 850 {lab=inn}
N -1380 910 -1180 910 {lab=caln}
N -1420 880 -1440 880 {lab=scp}
N -1140 880 -1120 880 {lab=scp_b}
C {lab_pin.sym} -1440 880 0 0 {name=l40 sig_type=std_logic lab=scp}
C {lab_pin.sym} -1120 880 0 1 {name=l41 sig_type=std_logic lab=scp_b}
N -940 850 -940 760 {lab=inn}
N -940 850 -740 850 {lab=inn}
N -940 910 -740 910 {lab=caln}
N -980 880 -1000 880 {lab=scn}
N -700 880 -680 880 {lab=scn_b}
C {lab_pin.sym} -1000 880 0 0 {name=l42 sig_type=std_logic lab=scn}
C {lab_pin.sym} -680 880 0 1 {name=l43 sig_type=std_logic lab=scn_b}
N -1180 910 -940 910 {lab=caln}
N -740 910 -630 910 {lab=caln}
N -630 910 -520 910 {lab=caln}
C {lab_wire.sym} -630 910 0 0 {name=l44 sig_type=std_logic lab=caln}
N -520 850 -520 820 {lab=vss}
C {lab_pin.sym} -520 820 0 0 {name=l45 sig_type=std_logic lab=vss}
N -980 660 -980 760 {lab=inn}
N -980 660 -780 660 {lab=inn}
N -980 600 -780 600 {lab=csbn}
N -1020 630 -1040 630 {lab=smpi}
N -740 630 -720 630 {lab=smpi_b}
C {lab_pin.sym} -1040 630 0 0 {name=l46 sig_type=std_logic lab=smpi}
C {lab_pin.sym} -720 630 0 1 {name=l47 sig_type=std_logic lab=smpi_b}
N -780 600 -780 440 {lab=csbn}
N -540 760 -540 660 {lab=inn}
N -540 660 -340 660 {lab=inn}
N -540 600 -340 600 {lab=cfbn}
N -580 630 -600 630 {lab=smp}
N -300 630 -280 630 {lab=smp_b}
C {lab_pin.sym} -600 630 0 0 {name=l48 sig_type=std_logic lab=smp}
C {lab_pin.sym} -280 630 0 1 {name=l49 sig_type=std_logic lab=smp_b}
N -340 600 -200 600 {lab=cfbn}
N -200 600 -60 600 {lab=cfbn}
N -60 600 270 600 {lab=cfbn}
C {lab_wire.sym} -60 600 0 0 {name=l50 sig_type=std_logic lab=cfbn}
N -200 730 -200 600 {lab=cfbn}
N -200 730 0 730 {lab=cfbn}
N -200 790 0 790 {lab=outn}
N -240 760 -260 760 {lab=amp}
N 40 760 60 760 {lab=amp_b}
C {lab_pin.sym} -260 760 0 0 {name=l51 sig_type=std_logic lab=amp}
C {lab_pin.sym} 60 760 0 1 {name=l52 sig_type=std_logic lab=amp_b}
N 0 790 1180 790 {lab=outn}
N 1180 790 1180 100 {lab=outn}
N 330 600 540 600 {lab=sumn}
N 540 600 680 600 {lab=sumn}
N 540 600 540 440 {lab=sumn}
N 330 440 540 440 {lab=sumn}
N 540 440 540 60 {lab=sumn}
N 540 60 640 60 {lab=sumn}
N 640 60 740 60 {lab=sumn}
C {lab_wire.sym} 640 60 0 0 {name=l53 sig_type=std_logic lab=sumn}
N 680 600 880 600 {lab=sumn}
N 680 540 880 540 {lab=vcmi}
N 680 540 680 510 {lab=vcmi}
C {lab_pin.sym} 680 510 0 0 {name=l54 sig_type=std_logic lab=vcmi}
N 640 570 620 570 {lab=top}
N 920 570 940 570 {lab=top_b}
C {lab_pin.sym} 620 570 0 0 {name=l55 sig_type=std_logic lab=top}
C {lab_pin.sym} 940 570 0 1 {name=l56 sig_type=std_logic lab=top_b}
N -1400 440 -960 440 {lab=csbn}
N -960 440 -780 440 {lab=csbn}
N -780 440 -500 440 {lab=csbn}
N -500 440 -280 440 {lab=csbn}
N -280 440 -60 440 {lab=csbn}
N -60 440 -20 440 {lab=csbn}
N -20 440 270 440 {lab=csbn}
C {lab_wire.sym} -20 440 0 0 {name=l57 sig_type=std_logic lab=csbn}
N -1400 360 -1400 440 {lab=csbn}
N -1400 360 -1200 360 {lab=csbn}
N -1400 300 -1200 300 {lab=vcall}
N -1400 300 -1400 270 {lab=vcall}
C {lab_pin.sym} -1400 270 0 0 {name=l58 sig_type=std_logic lab=vcall}
N -1440 330 -1460 330 {lab=scp}
N -1160 330 -1140 330 {lab=scp_b}
C {lab_pin.sym} -1460 330 0 0 {name=l59 sig_type=std_logic lab=scp}
C {lab_pin.sym} -1140 330 0 1 {name=l60 sig_type=std_logic lab=scp_b}
N -960 360 -960 440 {lab=csbn}
N -960 360 -760 360 {lab=csbn}
N -960 300 -760 300 {lab=vcalh}
N -960 300 -960 270 {lab=vcalh}
C {lab_pin.sym} -960 270 0 0 {name=l61 sig_type=std_logic lab=vcalh}
N -1000 330 -1020 330 {lab=scn}
N -720 330 -700 330 {lab=scn_b}
C {lab_pin.sym} -1020 330 0 0 {name=l62 sig_type=std_logic lab=scn}
C {lab_pin.sym} -700 330 0 1 {name=l63 sig_type=std_logic lab=scn_b}
N -500 360 -500 440 {lab=csbn}
N -500 300 -500 270 {lab=vrefp}
C {lab_pin.sym} -500 270 0 0 {name=l64 sig_type=std_logic lab=vrefp}
N -540 330 -560 330 {lab=dn_b}
C {lab_pin.sym} -560 330 0 0 {name=l65 sig_type=std_logic lab=dn_b}
N -280 360 -280 440 {lab=csbn}
N -280 300 -280 270 {lab=vrefn}
C {lab_pin.sym} -280 270 0 0 {name=l66 sig_type=std_logic lab=vrefn}
N -320 330 -340 330 {lab=dp}
C {lab_pin.sym} -340 330 0 0 {name=l67 sig_type=std_logic lab=dp}
N -60 360 -60 440 {lab=csbn}
N -60 360 140 360 {lab=csbn}
N -60 300 140 300 {lab=vcm}
N -60 300 -60 270 {lab=vcm}
C {lab_pin.sym} -60 270 0 0 {name=l68 sig_type=std_logic lab=vcm}
N -100 330 -120 330 {lab=dz}
N 180 330 200 330 {lab=dz_b}
C {lab_pin.sym} -120 330 0 0 {name=l69 sig_type=std_logic lab=dz}
C {lab_pin.sym} 200 330 0 1 {name=l70 sig_type=std_logic lab=dz_b}
T {load switch for sign 0, as the input gate,
whose ron puts a helpful zero in the load} -1400 -975 0 0 0.2 0.2 {}
T {load switch for sign 1,
as the input gate} -960 -975 0 0 0.2 0.2 {}
T {4 x 20 ff, in only while cs samples the taps,
holds the pm of the stage in front. the top plate
is switched because the bottom plates share
the dummies' vss line} -440 -975 0 0 0.2 0.2 {}
T {flip around, ron x cf under 50 ps} -200 -835 0 0 0.2 0.2 {}
T {input to cs, keeps the load zero of
the previous stage above 500 mhz} -960 -745 0 0 0.2 0.2 {}
T {input to cf,
0.4 kohm at ss_cold} -520 -745 0 0 0.2 0.2 {}
T {cs 7 units, cf 5 units of 20 ff (3 x 3 um),
240 ff a side holds kt/c noise near 0.13 mv} -330 -580 0 0 0.2 0.2 {}
T {top plate, opens first, cmos for vcmi 0.95 v
at ss_cold. n W 4 leaves the pfet's charge ahead,
so the summing nodes never open below vcmi, where
the tail cascode runs out of headroom} 710 -520 0 0 0.2 0.2 {}
T {sump drives oap through the inn gate,
so feedback is negative} 560 -300 0 0 0.2 0.2 {}
T {calibration, sign 0,
same size as the input gates} -1440 -245 0 0 0.2 0.2 {}
T {calibration, sign 1} -1000 -245 0 0 0.2 0.2 {}
T {to vrefp,
ron x cs near 40 ps} -560 -245 0 0 0.2 0.2 {}
T {to vrefn} -340 -245 0 0 0.2 0.2 {}
T {to vcm, sized as
the reference switches} -120 -245 0 0 0.2 0.2 {}
T {output reset, shorts the ota outputs while sampling} 1300 -85 0 0 0.2 0.2 {}
T {load switch for sign 0, as the input gate,
whose ron puts a helpful zero in the load} -1400 948 0 0 0.2 0.2 {}
T {load switch for sign 1,
as the input gate} -960 948 0 0 0.2 0.2 {}
T {4 x 20 ff, in only while cs samples the taps,
holds the pm of the stage in front. the top plate
is switched because the bottom plates share
the dummies' vss line} -440 922 0 0 0.2 0.2 {}
T {flip around, ron x cf under 50 ps} -200 822 0 0 0.2 0.2 {}
T {input to cs, keeps the load zero of
the previous stage above 500 mhz} -960 718 0 0 0.2 0.2 {}
T {input to cf,
0.4 kohm at ss_cold} -520 718 0 0 0.2 0.2 {}
T {cs 7 units, cf 5 units of 20 ff (3 x 3 um),
240 ff a side holds kt/c noise near 0.13 mv} -330 553 0 0 0.2 0.2 {}
T {top plate, opens first, cmos for vcmi 0.95 v
at ss_cold. n W 4 leaves the pfet's charge ahead,
so the summing nodes never open below vcmi, where
the tail cascode runs out of headroom} 710 493 0 0 0.2 0.2 {}
T {calibration, sign 0,
same size as the input gates} -1440 218 0 0 0.2 0.2 {}
T {calibration, sign 1} -1000 232 0 0 0.2 0.2 {}
T {to vrefp,
ron x cs near 40 ps} -560 218 0 0 0.2 0.2 {}
T {to vrefn} -340 232 0 0 0.2 0.2 {}
T {to vcm, sized as
the reference switches} -120 218 0 0 0.2 0.2 {}
T {cf} 315 -645 0 0 0.3 0.3 {}
T {cs} 315 -485 0 0 0.3 0.3 {}
T {cf} 315 610 0 0 0.3 0.3 {}
T {cs} 315 450 0 0 0.3 0.3 {}
