v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=pin dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=inner dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=pd dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {pin} -55 -26 0 0 0.2 0.2 {}
T {inner} 25 -26 0 0 0.2 0.2 {}
T {pd} -55 14 0 0 0.2 0.2 {}
T {vdd} -10 -36 0 0 0.2 0.2 {}
T {vss} -10 24 0 0 0.2 0.2 {}
T {@symname} -30 -70 0 0 0.25 0.25 {}
T {@name} 10 -70 0 0 0.25 0.25 {}
