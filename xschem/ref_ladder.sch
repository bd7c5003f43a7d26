v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {20 equal segments of 25 mV, 1.41/3.2 each (about 1 kohm, 25 uA)} -600 -150 0 0 0.3 0.3 {}
T {1.41 um width keeps the tap error near 1 mV} -600 -110 0 0 0.2 0.2 {}
T {the middle tap is tied to vcm, which halves the tap resistance} -600 -80 0 0 0.2 0.2 {}
T {tap decoupling, 10 pF on the calibration taps, 4 pF on the threshold taps} 300 -150 0 0 0.25 0.25 {}
T {reference decoupling, 4 x 25 pF each on vrefp, vcm and vrefn} 300 200 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vrefp}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vrefn}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=vcm}
C {devices/opin.sym} -300 -280 0 0 {name=p4 lab=t125p}
C {devices/opin.sym} -300 -250 0 0 {name=p5 lab=t75p}
C {devices/opin.sym} -300 -220 0 0 {name=p6 lab=t75n}
C {devices/opin.sym} -300 -190 0 0 {name=p7 lab=t125n}
C {devices/iopin.sym} -400 -160 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 60 0 0 {name=R2 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 120 0 0 {name=R3 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 180 0 0 {name=R4 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 240 0 0 {name=R5 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R6 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 360 0 0 {name=R7 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 420 0 0 {name=R8 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=R9 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 540 0 0 {name=R10 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R11 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 660 0 0 {name=R12 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 720 0 0 {name=R13 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 780 0 0 {name=R14 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 840 0 0 {name=R15 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=R16 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 960 0 0 {name=R17 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 1020 0 0 {name=R18 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 1080 0 0 {name=R19 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 1140 0 0 {name=R20 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=vrefp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=tap1}
C {devices/lab_pin.sym} 0 90 0 1 {name=l3 lab=tap2}
C {devices/lab_pin.sym} 0 150 0 1 {name=l4 lab=tap3}
C {devices/lab_pin.sym} 0 210 0 1 {name=l5 lab=tap4}
C {devices/lab_pin.sym} 0 270 0 1 {name=l6 lab=t125p}
C {devices/lab_pin.sym} 0 330 0 1 {name=l7 lab=tap6}
C {devices/lab_pin.sym} 0 390 0 1 {name=l8 lab=t75p}
C {devices/lab_pin.sym} 0 450 0 1 {name=l9 lab=tap8}
C {devices/lab_pin.sym} 0 510 0 1 {name=l10 lab=tap9}
C {devices/lab_pin.sym} 0 570 0 1 {name=l11 lab=vcm}
C {devices/lab_pin.sym} 0 630 0 1 {name=l12 lab=tap11}
C {devices/lab_pin.sym} 0 690 0 1 {name=l13 lab=tap12}
C {devices/lab_pin.sym} 0 750 0 1 {name=l14 lab=t75n}
C {devices/lab_pin.sym} 0 810 0 1 {name=l15 lab=tap14}
C {devices/lab_pin.sym} 0 870 0 1 {name=l16 lab=t125n}
C {devices/lab_pin.sym} 0 930 0 1 {name=l17 lab=tap16}
C {devices/lab_pin.sym} 0 990 0 1 {name=l18 lab=tap17}
C {devices/lab_pin.sym} 0 1050 0 1 {name=l19 lab=tap18}
C {devices/lab_pin.sym} 0 1110 0 1 {name=l20 lab=tap19}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l21 lab=vrefn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} -20 60 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} -20 120 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} -20 180 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} -20 240 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} -20 360 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} -20 420 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} -20 480 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} -20 540 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} -20 660 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} -20 720 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} -20 780 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} -20 840 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} -20 900 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} -20 960 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} -20 1020 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} -20 1140 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l42 lab=t125p}
C {devices/lab_pin.sym} 300 30 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 0 0 0 {name=C2 model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 -30 0 1 {name=l44 lab=t75p}
C {devices/lab_pin.sym} 450 30 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C3 model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l46 lab=t75n}
C {devices/lab_pin.sym} 600 30 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 0 0 0 {name=C4 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 750 -30 0 1 {name=l48 lab=t125n}
C {devices/lab_pin.sym} 750 30 0 1 {name=l49 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=C5 model=cap_mim_m3_1 W=111 L=111 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 1 {name=l50 lab=vrefp}
C {devices/lab_pin.sym} 300 330 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=C6 model=cap_mim_m3_1 W=111 L=111 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 270 0 1 {name=l52 lab=vrefp}
C {devices/lab_pin.sym} 400 330 0 1 {name=l53 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 300 0 0 {name=C7 model=cap_mim_m3_1 W=111 L=111 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 270 0 1 {name=l54 lab=vrefp}
C {devices/lab_pin.sym} 500 330 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=C8 model=cap_mim_m3_1 W=111 L=111 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 1 {name=l56 lab=vrefp}
C {devices/lab_pin.sym} 600 330 0 1 {name=l57 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 500 0 0 {name=C9 model=cap_mim_m3_1 W=111 L=111 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 470 0 1 {name=l58 lab=vcm}
C {devices/lab_pin.sym} 300 530 0 1 {name=l59 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 500 0 0 {name=C10 model=cap_mim_m3_1 W=111 L=111 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 470 0 1 {name=l60 lab=vcm}
C {devices/lab_pin.sym} 400 530 0 1 {name=l61 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 500 0 0 {name=C11 model=cap_mim_m3_1 W=111 L=111 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 470 0 1 {name=l62 lab=vcm}
C {devices/lab_pin.sym} 500 530 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 500 0 0 {name=C12 model=cap_mim_m3_1 W=111 L=111 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 470 0 1 {name=l64 lab=vcm}
C {devices/lab_pin.sym} 600 530 0 1 {name=l65 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 700 0 0 {name=C13 model=cap_mim_m3_1 W=111 L=111 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 670 0 1 {name=l66 lab=vrefn}
C {devices/lab_pin.sym} 300 730 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 700 0 0 {name=C14 model=cap_mim_m3_1 W=111 L=111 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 670 0 1 {name=l68 lab=vrefn}
C {devices/lab_pin.sym} 400 730 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 700 0 0 {name=C15 model=cap_mim_m3_1 W=111 L=111 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 670 0 1 {name=l70 lab=vrefn}
C {devices/lab_pin.sym} 500 730 0 1 {name=l71 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 700 0 0 {name=C16 model=cap_mim_m3_1 W=111 L=111 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 670 0 1 {name=l72 lab=vrefn}
C {devices/lab_pin.sym} 600 730 0 1 {name=l73 lab=vss}
