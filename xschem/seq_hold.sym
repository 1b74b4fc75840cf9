v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=en dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=rst_n dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=en_core dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=pd_b_seq dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=boost_seq dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=ready_seq dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=power_on dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=pd_b_out dir=out}
B 5 97.5 7.5 102.5 12.5 {name=boost_out dir=out}
B 5 97.5 27.5 102.5 32.5 {name=ready_out dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {en} -75 -56 0 0 0.2 0.2 {}
T {rst_n} -75 -36 0 0 0.2 0.2 {}
T {en_core} -75 -16 0 0 0.2 0.2 {}
T {pd_b_seq} -75 4 0 0 0.2 0.2 {}
T {boost_seq} -75 24 0 0 0.2 0.2 {}
T {ready_seq} -75 44 0 0 0.2 0.2 {}
T {power_on} 20 -36 0 0 0.2 0.2 {}
T {pd_b_out} 20 -16 0 0 0.2 0.2 {}
T {boost_out} 20 4 0 0 0.2 0.2 {}
T {ready_out} 20 24 0 0 0.2 0.2 {}
T {vdd} -10 -76 0 0 0.2 0.2 {}
T {vss} -10 64 0 0 0.2 0.2 {}
T {@symname} -30 -110 0 0 0.25 0.25 {}
T {@name} 10 -110 0 0 0.25 0.25 {}
