v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one buffer per phase, each output sized for 1.5 pF of switch gates and wiring} 0 -500 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=ph1}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=ph1e}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=ph2}
C {devices/ipin.sym} -300 -310 0 0 {name=p4 lab=ph2e}
C {devices/opin.sym} -200 -280 0 0 {name=p5 lab=p1}
C {devices/opin.sym} -200 -250 0 0 {name=p6 lab=p1_b}
C {devices/opin.sym} -200 -220 0 0 {name=p7 lab=p1e}
C {devices/opin.sym} -200 -190 0 0 {name=p8 lab=p1e_b}
C {devices/opin.sym} -200 -160 0 0 {name=p9 lab=p2}
C {devices/opin.sym} -200 -130 0 0 {name=p10 lab=p2_b}
C {devices/opin.sym} -200 -100 0 0 {name=p11 lab=p2e}
C {devices/opin.sym} -200 -70 0 0 {name=p12 lab=p2e_b}
C {devices/iopin.sym} -300 -40 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -300 -10 0 0 {name=p14 lab=vss}
C {clock_buffer.sym} 200 -300 0 0 {name=x1}
C {devices/lab_pin.sym} 100 -340 0 0 {name=l1 lab=ph1}
C {devices/lab_pin.sym} 300 -340 0 1 {name=l2 lab=p1}
C {devices/lab_pin.sym} 300 -320 0 1 {name=l3 lab=p1_b}
C {devices/lab_pin.sym} 100 -300 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 100 -280 0 0 {name=l5 lab=vss}
C {clock_buffer.sym} 200 -100 0 0 {name=x2}
C {devices/lab_pin.sym} 100 -140 0 0 {name=l6 lab=ph1e}
C {devices/lab_pin.sym} 300 -140 0 1 {name=l7 lab=p1e}
C {devices/lab_pin.sym} 300 -120 0 1 {name=l8 lab=p1e_b}
C {devices/lab_pin.sym} 100 -100 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 100 -80 0 0 {name=l10 lab=vss}
C {clock_buffer.sym} 200 100 0 0 {name=x3}
C {devices/lab_pin.sym} 100 60 0 0 {name=l11 lab=ph2}
C {devices/lab_pin.sym} 300 60 0 1 {name=l12 lab=p2}
C {devices/lab_pin.sym} 300 80 0 1 {name=l13 lab=p2_b}
C {devices/lab_pin.sym} 100 100 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 100 120 0 0 {name=l15 lab=vss}
C {clock_buffer.sym} 200 300 0 0 {name=x4}
C {devices/lab_pin.sym} 100 260 0 0 {name=l16 lab=ph2e}
C {devices/lab_pin.sym} 300 260 0 1 {name=l17 lab=p2e}
C {devices/lab_pin.sym} 300 280 0 1 {name=l18 lab=p2e_b}
C {devices/lab_pin.sym} 100 300 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 100 320 0 0 {name=l20 lab=vss}
