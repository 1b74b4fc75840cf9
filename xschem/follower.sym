v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -40 80 40 {}
L 4 -80 -20 -100 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=envc dir=in}
T {envc} -75 -26 0 0 0.15 0.15 {}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=env dir=out}
T {env} -75 -6 0 0 0.15 0.15 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=nbias dir=in}
T {nbias} -75 14 0 0 0.15 0.15 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=ncas dir=in}
T {ncas} 75 -26 0 1 0.15 0.15 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
T {vdd} 75 -6 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
T {vss} 75 14 0 1 0.15 0.15 {}
T {@symname} -30 -65 0 0 0.2 0.2 {}
T {@name} -30 45 0 0 0.2 0.2 {}
