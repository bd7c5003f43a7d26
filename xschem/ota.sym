v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 110 80 110 {}
L 4 -80 -120 -80 110 {}
L 4 80 -120 80 110 {}
T {@symname} -40 -140 0 0 0.3 0.3 {}
T {@name} -40 115 0 0 0.2 0.2 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=inp dir=in}
L 4 -100 -110 -80 -110 {}
T {inp} -75 -116 0 0 0.15 0.15 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=inn dir=in}
L 4 -100 -90 -80 -90 {}
T {inn} -75 -96 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=oap dir=out}
L 4 -100 -70 -80 -70 {}
T {oap} -75 -76 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=oan dir=out}
L 4 -100 -50 -80 -50 {}
T {oan} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=outp dir=in}
L 4 -100 -30 -80 -30 {}
T {outp} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=outn dir=in}
L 4 -100 -10 -80 -10 {}
T {outn} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vbp dir=in}
L 4 -100 10 -80 10 {}
T {vbp} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vbpc dir=in}
L 4 -100 30 -80 30 {}
T {vbpc} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vbnc dir=in}
L 4 -100 50 -80 50 {}
T {vbnc} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=vdd dir=inout}
L 4 -100 70 -80 70 {}
T {vdd} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=vss dir=inout}
L 4 -100 90 -80 90 {}
T {vss} -75 84 0 0 0.15 0.15 {}
