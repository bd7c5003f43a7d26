v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -370 80 -370 {}
L 4 -80 360 80 360 {}
L 4 -80 -370 -80 360 {}
L 4 80 -370 80 360 {}
T {@symname} -40 -390 0 0 0.3 0.3 {}
T {@name} -40 365 0 0 0.2 0.2 {}
B 5 -102.5 -362.5 -97.5 -357.5 {name=inp dir=in}
L 4 -100 -360 -80 -360 {}
T {inp} -75 -366 0 0 0.15 0.15 {}
B 5 -102.5 -342.5 -97.5 -337.5 {name=inn dir=in}
L 4 -100 -340 -80 -340 {}
T {inn} -75 -346 0 0 0.15 0.15 {}
B 5 -102.5 -322.5 -97.5 -317.5 {name=oap dir=out}
L 4 -100 -320 -80 -320 {}
T {oap} -75 -326 0 0 0.15 0.15 {}
B 5 -102.5 -302.5 -97.5 -297.5 {name=oan dir=out}
L 4 -100 -300 -80 -300 {}
T {oan} -75 -306 0 0 0.15 0.15 {}
B 5 -102.5 -282.5 -97.5 -277.5 {name=outp dir=in}
L 4 -100 -280 -80 -280 {}
T {outp} -75 -286 0 0 0.15 0.15 {}
B 5 -102.5 -262.5 -97.5 -257.5 {name=outn dir=in}
L 4 -100 -260 -80 -260 {}
T {outn} -75 -266 0 0 0.15 0.15 {}
B 5 -102.5 -242.5 -97.5 -237.5 {name=vrefp dir=in}
L 4 -100 -240 -80 -240 {}
T {vrefp} -75 -246 0 0 0.15 0.15 {}
B 5 -102.5 -222.5 -97.5 -217.5 {name=vrefn dir=in}
L 4 -100 -220 -80 -220 {}
T {vrefn} -75 -226 0 0 0.15 0.15 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=vcm dir=in}
L 4 -100 -200 -80 -200 {}
T {vcm} -75 -206 0 0 0.15 0.15 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=vcalh dir=in}
L 4 -100 -180 -80 -180 {}
T {vcalh} -75 -186 0 0 0.15 0.15 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=vcall dir=in}
L 4 -100 -160 -80 -160 {}
T {vcall} -75 -166 0 0 0.15 0.15 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=vcmi dir=in}
L 4 -100 -140 -80 -140 {}
T {vcmi} -75 -146 0 0 0.15 0.15 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=vbp dir=in}
L 4 -100 -120 -80 -120 {}
T {vbp} -75 -126 0 0 0.15 0.15 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vbpc dir=in}
L 4 -100 -100 -80 -100 {}
T {vbpc} -75 -106 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vbnc dir=in}
L 4 -100 -80 -80 -80 {}
T {vbnc} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vbnt dir=in}
L 4 -100 -60 -80 -60 {}
T {vbnt} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=smp dir=in}
L 4 -100 -40 -80 -40 {}
T {smp} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=smp_b dir=in}
L 4 -100 -20 -80 -20 {}
T {smp_b} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=top dir=in}
L 4 -100 0 -80 0 {}
T {top} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=top_b dir=in}
L 4 -100 20 -80 20 {}
T {top_b} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=amp dir=in}
L 4 -100 40 -80 40 {}
T {amp} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=amp_b dir=in}
L 4 -100 60 -80 60 {}
T {amp_b} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=smpi dir=in}
L 4 -100 80 -80 80 {}
T {smpi} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=smpi_b dir=in}
L 4 -100 100 -80 100 {}
T {smpi_b} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=scp dir=in}
L 4 -100 120 -80 120 {}
T {scp} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=scp_b dir=in}
L 4 -100 140 -80 140 {}
T {scp_b} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=scn dir=in}
L 4 -100 160 -80 160 {}
T {scn} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=scn_b dir=in}
L 4 -100 180 -80 180 {}
T {scn_b} -75 174 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=dp dir=in}
L 4 -100 200 -80 200 {}
T {dp} -75 194 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=dp_b dir=in}
L 4 -100 220 -80 220 {}
T {dp_b} -75 214 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=dn dir=in}
L 4 -100 240 -80 240 {}
T {dn} -75 234 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=dn_b dir=in}
L 4 -100 260 -80 260 {}
T {dn_b} -75 254 0 0 0.15 0.15 {}
B 5 -102.5 277.5 -97.5 282.5 {name=dz dir=in}
L 4 -100 280 -80 280 {}
T {dz} -75 274 0 0 0.15 0.15 {}
B 5 -102.5 297.5 -97.5 302.5 {name=dz_b dir=in}
L 4 -100 300 -80 300 {}
T {dz_b} -75 294 0 0 0.15 0.15 {}
B 5 -102.5 317.5 -97.5 322.5 {name=vdd dir=inout}
L 4 -100 320 -80 320 {}
T {vdd} -75 314 0 0 0.15 0.15 {}
B 5 -102.5 337.5 -97.5 342.5 {name=vss dir=inout}
L 4 -100 340 -80 340 {}
T {vss} -75 334 0 0 0.15 0.15 {}
