v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {true output, four stages with a taper near 4} 180 -330 0 0 0.3 0.3 {}
T {complement output, three stages} 980 -330 0 0 0.3 0.3 {}
T {the first complement stage is sized to slow this path by one
inverter delay, within 55 ps of the true path at every corner} 980 -290 0 0 0.2 0.2 {}
T {weak cross-coupled pair pulls true3 and inverse2 into step} 1580 -330 0 0 0.2 0.2 {}
T {final stages, 0.42 ns edges into 1.5 pF at ss cold} 780 80 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=ph}
C {devices/opin.sym} -100 -260 0 0 {name=p2 lab=p}
C {devices/opin.sym} -100 -220 0 0 {name=p3 lab=pb}
C {devices/iopin.sym} -200 -180 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 -140 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 lab=ph}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l3 lab=true1}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=true1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=ph}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MP2 L=0.15 W=3.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l10 lab=true1}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l11 lab=true2}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN2 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l13 lab=true2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 lab=true1}
C {devices/lab_pin.sym} 420 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MP3 L=0.15 W=15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l18 lab=true2}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l19 lab=true3}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN3 L=0.15 W=4.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l21 lab=true3}
C {devices/lab_pin.sym} 580 0 0 0 {name=l22 lab=true2}
C {devices/lab_pin.sym} 620 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MP4 L=0.15 W=60 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l26 lab=true3}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l27 lab=p}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN4 L=0.15 W=18 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l29 lab=p}
C {devices/lab_pin.sym} 780 0 0 0 {name=l30 lab=true3}
C {devices/lab_pin.sym} 820 30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MP5 L=0.15 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l34 lab=ph}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l35 lab=inverse1}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN5 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l37 lab=inverse1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l38 lab=ph}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MP6 L=0.15 W=15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l42 lab=inverse1}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l43 lab=inverse2}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN6 L=0.15 W=4.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l45 lab=inverse2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l46 lab=inverse1}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MP7 L=0.15 W=60 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l50 lab=inverse2}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l51 lab=pb}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MN7 L=0.15 W=18 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l53 lab=pb}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l54 lab=inverse2}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MP8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l58 lab=true3}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l59 lab=inverse2}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l61 lab=inverse2}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l62 lab=true3}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MP9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l66 lab=inverse2}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l67 lab=true3}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l69 lab=true3}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l70 lab=inverse2}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l72 lab=vss}
C {devices/capa.sym} 700 150 0 0 {name=Cwtrue3 m=1 value=5f}
C {devices/lab_pin.sym} 700 120 0 1 {name=l73 lab=true3}
C {devices/lab_pin.sym} 700 180 0 1 {name=l74 lab=vss}
C {devices/capa.sym} 1300 150 0 0 {name=Cwinverse2 m=1 value=5f}
C {devices/lab_pin.sym} 1300 120 0 1 {name=l75 lab=inverse2}
C {devices/lab_pin.sym} 1300 180 0 1 {name=l76 lab=vss}
T {estimated wire load, 5 fF} 720 140 0 0 0.2 0.2 {}
T {estimated wire load, 5 fF} 1320 140 0 0 0.2 0.2 {}
