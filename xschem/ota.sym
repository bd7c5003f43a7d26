v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 -80 120 80 120 {}
L 4 -80 -130 -80 120 {}
L 4 80 -130 80 120 {}
T {@symname} -40 -150 0 0 0.3 0.3 {}
T {@name} -40 125 0 0 0.2 0.2 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=inp dir=in}
L 4 -100 -120 -80 -120 {}
T {inp} -75 -126 0 0 0.15 0.15 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=inn dir=in}
L 4 -100 -100 -80 -100 {}
T {inn} -75 -106 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=oap dir=out}
L 4 -100 -80 -80 -80 {}
T {oap} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=oan dir=out}
L 4 -100 -60 -80 -60 {}
T {oan} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=outp dir=in}
L 4 -100 -40 -80 -40 {}
T {outp} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=outn dir=in}
L 4 -100 -20 -80 -20 {}
T {outn} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbp dir=in}
L 4 -100 0 -80 0 {}
T {vbp} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vbpc dir=in}
L 4 -100 20 -80 20 {}
T {vbpc} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vbnc dir=in}
L 4 -100 40 -80 40 {}
T {vbnc} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vbnt dir=in}
L 4 -100 60 -80 60 {}
T {vbnt} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vdd dir=inout}
L 4 -100 80 -80 80 {}
T {vdd} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vss dir=inout}
L 4 -100 100 -80 100 {}
T {vss} -75 94 0 0 0.15 0.15 {}
