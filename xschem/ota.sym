v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
L 4 -50 -50 -50 50 {}
L 4 -50 -50 40 0 {}
L 4 -50 50 40 0 {}
T {@symname} -42 -12 0 0 0.3 0.3 {}
T {@name} 105 -165 0 0 0.25 0.25 {}
B 5 -122.5 57.5 -117.5 62.5 {name=inp dir=in}
L 4 -120 60 -100 60 {}
T {inp +} -95 52 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inn dir=in}
L 4 -120 -60 -100 -60 {}
T {inn -} -95 -68 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=oap dir=out}
L 4 100 -60 120 -60 {}
T {+ oap} 95 -68 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=oan dir=out}
L 4 100 60 120 60 {}
T {- oan} 95 52 0 1 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=outp dir=in}
L 4 100 -100 120 -100 {}
T {outp} 95 -108 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=outn dir=in}
L 4 100 100 120 100 {}
T {outn} 95 92 0 1 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=vbp dir=in}
L 4 -80 140 -80 160 {}
T {vbp} -86 135 3 0 0.2 0.2 {}
B 5 -42.5 157.5 -37.5 162.5 {name=vbpc dir=in}
L 4 -40 140 -40 160 {}
T {vbpc} -46 135 3 0 0.2 0.2 {}
B 5 -2.5 157.5 2.5 162.5 {name=vbnc dir=in}
L 4 0 140 0 160 {}
T {vbnc} -6 135 3 0 0.2 0.2 {}
B 5 37.5 157.5 42.5 162.5 {name=vbnt dir=in}
L 4 40 140 40 160 {}
T {vbnt} 34 135 3 0 0.2 0.2 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
L 4 0 -160 0 -140 {}
T {vdd} -11 -135 0 0 0.2 0.2 {}
B 5 77.5 157.5 82.5 162.5 {name=vss dir=inout}
L 4 80 140 80 160 {}
T {vss} 74 135 3 0 0.2 0.2 {}
