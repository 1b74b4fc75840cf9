v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
T {x} -75 -86 0 0 0.2 0.2 {}
L 4 80 -40 100 -40 {}
T {vs} 57 -46 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {envc} 39 -6 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
T {vcm} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
T {pd_b} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {pd} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {nbias} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {ncas} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {pbias} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {pcas} -75 54 0 0 0.2 0.2 {}
L 4 0 -120 0 -100 {}
T {vdd} -10 -96 0 0 0.2 0.2 {}
L 4 0 100 0 120 {}
T {vss} -10 84 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=x dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=vs dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=envc dir=out}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vcm dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=pd_b dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=pd dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=nbias dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=ncas dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=pbias dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=pcas dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {@symname} -30 -130 0 0 0.25 0.25 {}
T {@name} 20 -130 0 0 0.25 0.25 {}
