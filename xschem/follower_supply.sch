v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HEADER} 0 -140 0 0 0.3 0.3 {}
T {the followers' own supply, so that a sample's charge never comes from vdda; the size of the analog header, which leaks under 1 nA at fast_hot. Mdis holds vddf at vss in power-down, so that no node behind the header floats.} 0 -110 0 0 0.2 0.2 {}
T {CASCODE LINE} 900 -140 0 0 0.3 0.3 {}
T {The followers' cascodes couple each env step onto their gate line, so the line is fed from ncas through one W0.15/L10 PMOS in weak inversion (18 to 46 Mohm over the corners) onto 2 pF, which returns the kick to ncas over some 100 us. That PMOS passes only about 1 nA for a large step, and far less at ss and 0 C, so the NMOS bypass ties the line to ncas until ready (bypass is ready_b).} 900 -110 0 0 0.2 0.2 {}
T {WIRE LOADS} 1800 -140 0 0 0.3 0.3 {}
T {estimated routing} 1800 -110 0 0 0.2 0.2 {}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=vdd}
C {ipin.sym} -300 -470 0 0 {name=p2 lab=pd}
C {ipin.sym} -300 -440 0 0 {name=p3 lab=bypass}
C {ipin.sym} -300 -410 0 0 {name=p4 lab=ncas}
C {opin.sym} -260 -380 0 0 {name=p5 lab=vddf}
C {opin.sym} -260 -350 0 0 {name=p6 lab=ncasf}
C {iopin.sym} -300 -320 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 0 0 0 {name=Mhdr l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -30 0 1 {name=l1001 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l1002 lab=pd}
C {lab_pin.sym} 60 30 0 1 {name=l1003 lab=vddf}
C {lab_pin.sym} 60 0 0 1 {name=l1004 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 0 0 0 {name=Mline l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l1005 lab=ncas}
C {lab_pin.sym} 920 0 0 0 {name=l1006 lab=vss}
C {lab_pin.sym} 960 30 0 1 {name=l1007 lab=ncasf}
C {lab_pin.sym} 960 0 0 1 {name=l1008 lab=ncas}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=Mbypass l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l1009 lab=ncasf}
C {lab_pin.sym} 1060 0 0 0 {name=l1010 lab=bypass}
C {lab_pin.sym} 1100 30 0 1 {name=l1011 lab=ncas}
C {lab_pin.sym} 1100 0 0 1 {name=l1012 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1220 0 0 0 {name=Cline model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l1013 lab=ncasf}
C {lab_pin.sym} 1220 30 0 1 {name=l1014 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1840 0 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l1015 lab=vddf}
C {lab_pin.sym} 1840 30 0 1 {name=l1016 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1980 0 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1980 -30 0 1 {name=l1017 lab=ncasf}
C {lab_pin.sym} 1980 30 0 1 {name=l1018 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mdis l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=ldisa lab=vddf}
C {lab_pin.sym} 180 0 0 0 {name=ldisb lab=pd}
C {lab_pin.sym} 220 30 0 1 {name=ldisc lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=ldisd lab=vss}
