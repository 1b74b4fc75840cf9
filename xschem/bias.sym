v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -70 80 70 {}
L 4 -80 -50 -100 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=iref dir=in}
T {iref} -75 -56 0 0 0.15 0.15 {}
L 4 -80 -30 -100 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vdda dir=inout}
T {vdda} -75 -36 0 0 0.15 0.15 {}
L 4 -80 -10 -100 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=nbias dir=out}
T {nbias} -75 -16 0 0 0.15 0.15 {}
L 4 -80 10 -100 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=ncas dir=out}
T {ncas} -75 4 0 0 0.15 0.15 {}
L 4 -80 30 -100 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=pbias dir=out}
T {pbias} -75 24 0 0 0.15 0.15 {}
L 4 -80 50 -100 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=pcas dir=out}
T {pcas} -75 44 0 0 0.15 0.15 {}
L 4 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=pd_b dir=in}
T {pd_b} 75 -56 0 1 0.15 0.15 {}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=pd dir=in}
T {pd} 75 -36 0 1 0.15 0.15 {}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=boost dir=in}
T {boost} 75 -16 0 1 0.15 0.15 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=boost_b dir=in}
T {boost_b} 75 4 0 1 0.15 0.15 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=vdd dir=inout}
T {vdd} 75 24 0 1 0.15 0.15 {}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=vss dir=inout}
T {vss} 75 44 0 1 0.15 0.15 {}
T {@symname} -30 -95 0 0 0.2 0.2 {}
T {@name} -30 75 0 0 0.2 0.2 {}
