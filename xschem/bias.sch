v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference mirror} 140 -110 0 0 0.3 0.3 {}
T {low-voltage cascode
for the pfet stack} 420 -130 0 0 0.3 0.3 {}
T {vcmi: replica of one half of the ota,
tail node raised for the tail cascode} 960 -130 0 0 0.3 0.3 {}
T {vbnc: weak diode over
the raised tail replica} 1360 -130 0 0 0.3 0.3 {}
T {vbnt: low-voltage replica of the
tail cascode over one triode unit} 1760 -130 0 0 0.3 0.3 {}
T {decoupling} 2160 -110 0 0 0.3 0.3 {}
T {every ota unit replica is one finger of W/nf with mult = fingers
and the kit's default nrd and nrs, as the extracted core draws it:
the kit scales a corner's Vth shift by the instance width, so a
multi-finger replica missed the core's current by up to 6% at sf and fs} 960 -260 0 0 0.2 0.2 {}
T {decoupling, each about 0.8 pF} 140 1040 0 0 0.3 0.3 {}
C {devices/ipin.sym} 100 600 0 0 {name=p1 lab=iref}
C {devices/opin.sym} 870 490 0 1 {name=p2 lab=vcmi}
C {devices/opin.sym} 660 700 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} 460 700 0 0 {name=p4 lab=vbpc}
C {devices/opin.sym} 1460 360 0 0 {name=p5 lab=vbnc}
C {devices/opin.sym} 1860 420 0 0 {name=p6 lab=vbnt}
C {devices/ipin.sym} 880 780 0 0 {name=p7 lab=vcm}
C {devices/iopin.sym} 40 0 0 1 {name=p8 lab=vdd}
C {devices/iopin.sym} 40 960 0 1 {name=p9 lab=vss}
N 40 0 2420 0 {lab=vdd}
N 40 960 1820 960 {lab=vss}
N 40 960 40 1260 {lab=vss}
N 40 1260 2700 1260 {lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 180 840 0 0 {name=M1 W=2 L=2 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 380 840 0 0 {name=M2 W=2 L=2 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 580 840 0 0 {name=M3 W=2 L=2 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 780 840 0 0 {name=M4 W=2 L=2 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {10 uA reference} 210 880 0 0 0.2 0.2 {}
T {1:1, 10 uA} 410 880 0 0 0.2 0.2 {}
T {two sinks
give 20 uA} 610 880 0 0 0.2 0.2 {}
T {second sink} 810 880 0 0 0.2 0.2 {}
N 100 600 200 600 {lab=iref}
N 200 600 200 810 {lab=iref}
N 160 780 200 780 {lab=iref}
N 200 780 760 780 {lab=iref}
N 160 780 160 840 {lab=iref}
N 360 780 360 840 {lab=iref}
N 560 780 560 840 {lab=iref}
N 760 780 760 840 {lab=iref}
N 200 870 200 960 {lab=vss}
N 400 870 400 960 {lab=vss}
N 600 870 600 960 {lab=vss}
N 800 870 800 960 {lab=vss}
N 800 810 800 800 {lab=vbp}
N 800 800 600 800 {lab=vbp}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 380 120 0 0 {name=M5 W=6 L=2 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {weak diode, W 6 for
the wider cascode, Vsd
of the load near
0.33 V at ss_hot} 345 60 0 1 0.2 0.2 {}
N 400 0 400 90 {lab=vdd}
N 400 150 400 810 {lab=vbpc}
N 360 120 360 190 {lab=vbpc}
N 360 190 400 190 {lab=vbpc}
N 400 190 2360 190 {lab=vbpc}
N 400 700 460 700 {lab=vbpc}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 580 120 0 0 {name=M6 W=10 L=1 nf=1 mult=3 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 580 260 0 0 {name=M7 W=10 L=0.35 nf=1 mult=2 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {one ota unit} 690 110 0 0 0.2 0.2 {}
T {ota cascode unit} 690 250 0 0 0.2 0.2 {}
N 600 0 600 90 {lab=vdd}
N 600 150 600 230 {lab=pa}
N 600 290 600 810 {lab=vbp}
N 560 40 560 120 {lab=vbp}
N 560 190 560 260 {lab=vbpc}
N 520 40 2160 40 {lab=vbp}
N 520 40 520 330 {lab=vbp}
N 520 330 600 330 {lab=vbp}
N 600 700 660 700 {lab=vbp}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 980 120 0 0 {name=M8 W=10 L=1 nf=1 mult=3 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 980 260 0 0 {name=M9 W=10 L=0.35 nf=1 mult=2 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 980 420 0 0 {name=M10 W=9 L=2.6 nf=1 mult=2 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 980 560 0 0 {name=M11 W=2 L=0.4 nf=1 mult=4 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 700 0 0 {name=R1 L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 980 840 0 0 {name=M12 W=3 L=0.5 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 700 0 0 {name=l1 lab=vss}
T {ota load unit} 1090 110 0 0 0.2 0.2 {}
T {ota cascode unit} 1090 250 0 0 0.2 0.2 {}
T {ota cascode unit} 1090 410 0 0 0.2 0.2 {}
T {input unit, gate on
the cascode drain} 1090 540 0 0 0.2 0.2 {}
T {the drop at one unit current is the Vds
of the ota tail cascode. L 8 keeps it in
saturation with the summing nodes 65 mV
low (input common mode 0.92 V) at sf with
low resistors, and gives the rest to the
nfet cascode} 1120 610 0 0 0.2 0.2 {}
T {ota triode unit at vcm} 1090 830 0 0 0.2 0.2 {}
N 1000 0 1000 90 {lab=vdd}
N 1000 150 1000 230 {lab=pb}
N 1000 290 1000 390 {lab=vcmi}
N 1000 450 1000 530 {lab=nb}
N 1000 590 1000 670 {lab=tb}
N 1000 730 1000 810 {lab=rb}
N 1000 870 1000 960 {lab=vss}
N 960 40 960 120 {lab=vbp}
N 960 190 960 260 {lab=vbpc}
N 960 340 960 420 {lab=vbnc}
N 960 490 960 560 {lab=vcmi}
N 960 780 960 840 {lab=vcm}
N 1000 310 930 310 {lab=vcmi}
N 930 310 930 490 {lab=vcmi}
N 870 490 1760 490 {lab=vcmi}
N 880 780 1760 780 {lab=vcm}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1380 120 0 0 {name=M13 W=10 L=1 nf=1 mult=3 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1380 260 0 0 {name=M14 W=10 L=0.35 nf=1 mult=2 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1380 420 0 0 {name=M15 W=2 L=1 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 700 0 0 {name=R2 L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1380 840 0 0 {name=M16 W=3 L=0.5 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l2 lab=vss}
T {ota load unit} 1490 110 0 0 0.2 0.2 {}
T {ota cascode unit} 1490 250 0 0 0.2 0.2 {}
T {weak diode, input
Vds near 0.2 V} 1490 400 0 0 0.2 0.2 {}
T {same drop as the
vcmi replica} 1520 690 0 0 0.2 0.2 {}
T {ota triode unit at vcm} 1490 830 0 0 0.2 0.2 {}
N 1400 0 1400 90 {lab=vdd}
N 1400 150 1400 230 {lab=pc}
N 1400 290 1400 390 {lab=vbnc}
N 1400 450 1400 670 {lab=tc}
N 1400 730 1400 810 {lab=rc}
N 1400 870 1400 960 {lab=vss}
N 1360 40 1360 120 {lab=vbp}
N 1360 190 1360 260 {lab=vbpc}
N 960 340 1400 340 {lab=vbnc}
N 1360 340 1360 420 {lab=vbnc}
N 1360 780 1360 840 {lab=vcm}
N 1400 360 1460 360 {lab=vbnc}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1780 120 0 0 {name=M17 W=10 L=1 nf=1 mult=3 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1780 260 0 0 {name=M18 W=10 L=0.35 nf=1 mult=2 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1780 560 0 0 {name=M19 W=2 L=0.4 nf=1 mult=4 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1780 700 0 0 {name=M20 W=5 L=0.5 nf=1 mult=4 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1780 840 0 0 {name=M21 W=3 L=0.5 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {ota load unit} 1890 110 0 0 0.2 0.2 {}
T {ota cascode unit} 1890 250 0 0 0.2 0.2 {}
T {input unit at vcmi puts the cascode
drain on the ota tail voltage} 1890 540 0 0 0.2 0.2 {}
T {one ota tail cascode unit,
gate on the branch output} 1890 680 0 0 0.2 0.2 {}
T {triode unit at vcm, so the
ota outputs settle at vcm} 1890 820 0 0 0.2 0.2 {}
N 1800 0 1800 90 {lab=vdd}
N 1800 150 1800 230 {lab=pd}
N 1800 290 1800 530 {lab=vbnt}
N 1800 590 1800 670 {lab=td}
N 1800 730 1800 810 {lab=cd}
N 1800 870 1800 960 {lab=vss}
N 1760 40 1760 120 {lab=vbp}
N 1760 190 1760 260 {lab=vbpc}
N 1760 490 1760 560 {lab=vcmi}
N 1760 780 1760 840 {lab=vcm}
N 1800 420 1720 420 {lab=vbnt}
N 1720 420 1720 700 {lab=vbnt}
N 1720 700 1760 700 {lab=vbnt}
N 1800 420 1860 420 {lab=vbnt}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2180 120 0 0 {name=M22 W=10 L=10 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2380 260 0 0 {name=M23 W=10 L=10 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {about 0.8 pF each} 2210 330 0 0 0.2 0.2 {}
N 2200 0 2200 90 {lab=vdd}
N 2200 90 2200 150 {lab=vdd}
N 2160 40 2160 120 {lab=vbp}
N 2400 0 2400 230 {lab=vdd}
N 2400 230 2400 290 {lab=vdd}
N 2360 190 2360 260 {lab=vbpc}
C {devices/lab_pin.sym} 140 1100 0 0 {name=l3 lab=vbnc}
C {devices/lab_pin.sym} 840 1100 0 0 {name=l4 lab=vcmi}
C {devices/lab_pin.sym} 1540 1100 0 0 {name=l5 lab=vbnt}
N 140 1100 650 1100 {lab=vbnc}
N 840 1100 1350 1100 {lab=vcmi}
N 1540 1100 2650 1100 {lab=vbnt}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 220 1160 0 0 {name=M24 W=10 L=10 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 370 1160 0 0 {name=M25 W=10 L=10 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 520 1160 0 0 {name=M26 W=10 L=10 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 670 1160 0 0 {name=M27 W=10 L=10 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 920 1160 0 0 {name=M28 W=10 L=10 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1070 1160 0 0 {name=M29 W=10 L=10 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1220 1160 0 0 {name=M30 W=10 L=10 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1370 1160 0 0 {name=M31 W=10 L=10 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1620 1160 0 0 {name=M32 W=10 L=10 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1770 1160 0 0 {name=M33 W=10 L=10 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1920 1160 0 0 {name=M34 W=10 L=10 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2070 1160 0 0 {name=M35 W=10 L=10 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2220 1160 0 0 {name=M36 W=10 L=10 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2370 1160 0 0 {name=M37 W=10 L=10 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2520 1160 0 0 {name=M38 W=10 L=10 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2670 1160 0 0 {name=M39 W=10 L=10 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 200 1100 200 1160 {lab=vbnc}
N 350 1100 350 1160 {lab=vbnc}
N 500 1100 500 1160 {lab=vbnc}
N 650 1100 650 1160 {lab=vbnc}
N 900 1100 900 1160 {lab=vcmi}
N 1050 1100 1050 1160 {lab=vcmi}
N 1200 1100 1200 1160 {lab=vcmi}
N 1350 1100 1350 1160 {lab=vcmi}
N 1600 1100 1600 1160 {lab=vbnt}
N 1750 1100 1750 1160 {lab=vbnt}
N 1900 1100 1900 1160 {lab=vbnt}
N 2050 1100 2050 1160 {lab=vbnt}
N 2200 1100 2200 1160 {lab=vbnt}
N 2350 1100 2350 1160 {lab=vbnt}
N 2500 1100 2500 1160 {lab=vbnt}
N 2650 1100 2650 1160 {lab=vbnt}
N 240 1130 240 1260 {lab=vss}
N 390 1130 390 1260 {lab=vss}
N 540 1130 540 1260 {lab=vss}
N 690 1130 690 1260 {lab=vss}
N 940 1130 940 1260 {lab=vss}
N 1090 1130 1090 1260 {lab=vss}
N 1240 1130 1240 1260 {lab=vss}
N 1390 1130 1390 1260 {lab=vss}
N 1640 1130 1640 1260 {lab=vss}
N 1790 1130 1790 1260 {lab=vss}
N 1940 1130 1940 1260 {lab=vss}
N 2090 1130 2090 1260 {lab=vss}
N 2240 1130 2240 1260 {lab=vss}
N 2390 1130 2390 1260 {lab=vss}
N 2540 1130 2540 1260 {lab=vss}
N 2690 1130 2690 1260 {lab=vss}
T {vbnc recovers with a 50 ns time
constant, so its kicks are kept small} 150 1290 0 0 0.2 0.2 {}
T {vcmi takes the
top-plate charge} 850 1290 0 0 0.2 0.2 {}
T {the ota tail swing kicks vbnt through the
cascode gates, so it is held hard} 1550 1290 0 0 0.2 0.2 {}
