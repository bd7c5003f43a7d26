v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 40 80 40 {}
L 4 -80 -60 -80 40 {}
L 4 80 -60 80 40 {}
T {@symname} -40 -80 0 0 0.3 0.3 {}
T {@name} -40 45 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ph dir=in}
L 4 -100 -40 -80 -40 {}
T {ph} -75 -46 0 0 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=p dir=out}
L 4 80 -40 100 -40 {}
T {p} 60 -46 0 0 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=pb dir=out}
L 4 80 -20 100 -20 {}
T {pb} 55 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.15 0.15 {}
