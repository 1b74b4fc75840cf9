v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=pin}
C {iopin.sym} -300 -470 0 0 {name=p2 lab=inner}
C {ipin.sym} -300 -440 0 0 {name=p3 lab=pd}
C {iopin.sym} -300 -410 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -380 0 0 {name=p5 lab=vss}
T {PMOS SWITCH} 0 -300 0 0 0.3 0.3 {}
T {A PMOS alone: with pd at vdd in power-down it is off by 0.5 V or more at every corner, where an NMOS at VGS = 0 would leak when hot. The well sits on the always-on vdd. Near 5 kohm at ss, 1.08 V, 0 C, with 0.6 V on both sides.} 0 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -180 0 0 {name=M1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -210 0 1 {name=l1 lab=pin}
C {lab_pin.sym} 20 -180 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 60 -150 0 1 {name=l3 lab=inner}
C {lab_pin.sym} 60 -180 0 1 {name=l4 lab=vdd}
T {WIRE LOADS} 400 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 400 -180 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 -210 0 1 {name=l5 lab=pin}
C {lab_pin.sym} 400 -150 0 1 {name=l6 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 540 -180 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 540 -210 0 1 {name=l7 lab=inner}
C {lab_pin.sym} 540 -150 0 1 {name=l8 lab=vss}
