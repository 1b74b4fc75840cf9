v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -50 80 50 {}
L 4 -80 -30 -100 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vdd dir=inout}
T {vdd} -75 -36 0 0 0.15 0.15 {}
L 4 -80 -10 -100 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=pd dir=in}
T {pd} -75 -16 0 0 0.15 0.15 {}
L 4 -80 10 -100 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=bypass dir=in}
T {bypass} -75 4 0 0 0.15 0.15 {}
L 4 -80 30 -100 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=ncas dir=in}
T {ncas} -75 24 0 0 0.15 0.15 {}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vddf dir=out}
T {vddf} 75 -36 0 1 0.15 0.15 {}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=ncasf dir=out}
T {ncasf} 75 -16 0 1 0.15 0.15 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=vss dir=inout}
T {vss} 75 4 0 1 0.15 0.15 {}
T {@symname} -30 -75 0 0 0.2 0.2 {}
T {@name} -30 55 0 0 0.2 0.2 {}
