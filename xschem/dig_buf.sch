v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {GATE (yb)} 0 -520 0 0 0.3 0.3 {}
T {OUTPUT INVERTER (y)} 400 -520 0 0 0.3 0.3 {}
T {WIRE LOADS} 700 -300 0 0 0.3 0.3 {}
T {a comes from the switched vddl and can sit anywhere while vddl is off, so en alone must cut the pull-down: three en devices in the stack} 0 -500 0 0 0.2 0.2 {}
T {five minimum NMOS in series, as in dig_buf, for the off-state leakage of yb} 0 -480 0 0 0.2 0.2 {}
T {three long PMOS in series cut the off-state leakage of y} 400 -500 0 0 0.2 0.2 {}
C {ipin.sym} -300 -700 0 0 {name=p1 lab=a}
C {ipin.sym} -300 -670 0 0 {name=p2 lab=en}
C {opin.sym} -260 -640 0 0 {name=p3 lab=y}
C {opin.sym} -260 -610 0 0 {name=p4 lab=yb}
C {iopin.sym} -300 -580 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -550 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -320 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -350 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -320 0 0 {name=l2 lab=a}
C {lab_pin.sym} 60 -290 0 1 {name=l3 lab=yb}
C {lab_pin.sym} 60 -320 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -320 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -350 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -320 0 0 {name=l6 lab=en}
C {lab_pin.sym} 220 -290 0 1 {name=l7 lab=yb}
C {lab_pin.sym} 220 -320 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -200 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -230 0 1 {name=l9 lab=yb}
C {lab_pin.sym} 20 -200 0 0 {name=l10 lab=a}
C {lab_pin.sym} 60 -170 0 1 {name=l11 lab=n1}
C {lab_pin.sym} 60 -200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -100 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -130 0 1 {name=l13 lab=n1}
C {lab_pin.sym} 20 -100 0 0 {name=l14 lab=a}
C {lab_pin.sym} 60 -70 0 1 {name=l15 lab=n2}
C {lab_pin.sym} 60 -100 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 0 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -30 0 1 {name=l17 lab=n2}
C {lab_pin.sym} 20 0 0 0 {name=l18 lab=en}
C {lab_pin.sym} 60 30 0 1 {name=l19 lab=n3}
C {lab_pin.sym} 60 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 100 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 70 0 1 {name=l21 lab=n3}
C {lab_pin.sym} 20 100 0 0 {name=l22 lab=en}
C {lab_pin.sym} 60 130 0 1 {name=l23 lab=n4}
C {lab_pin.sym} 60 100 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 200 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 170 0 1 {name=l25 lab=n4}
C {lab_pin.sym} 20 200 0 0 {name=l26 lab=en}
C {lab_pin.sym} 60 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 60 200 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -320 0 0 {name=M8 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -350 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 420 -320 0 0 {name=l30 lab=yb}
C {lab_pin.sym} 460 -290 0 1 {name=l31 lab=p2}
C {lab_pin.sym} 460 -320 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -220 0 0 {name=M9 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -250 0 1 {name=l33 lab=p2}
C {lab_pin.sym} 420 -220 0 0 {name=l34 lab=yb}
C {lab_pin.sym} 460 -190 0 1 {name=l35 lab=p1}
C {lab_pin.sym} 460 -220 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -120 0 0 {name=M10 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -150 0 1 {name=l37 lab=p1}
C {lab_pin.sym} 420 -120 0 0 {name=l38 lab=yb}
C {lab_pin.sym} 460 -90 0 1 {name=l39 lab=y}
C {lab_pin.sym} 460 -120 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l41 lab=y}
C {lab_pin.sym} 420 0 0 0 {name=l42 lab=yb}
C {lab_pin.sym} 460 30 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 460 0 0 1 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 -200 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 700 -230 0 1 {name=l45 lab=yb}
C {lab_pin.sym} 700 -170 0 1 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 -200 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 840 -230 0 1 {name=l47 lab=y}
C {lab_pin.sym} 840 -170 0 1 {name=l48 lab=vss}
