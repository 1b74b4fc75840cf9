v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLE INVERTER (en_b)} 0 -520 0 0 0.3 0.3 {}
T {HEADER} 400 -520 0 0 0.3 0.3 {}
T {POWER-ON CLEAR} 800 -520 0 0 0.3 0.3 {}
T {DECOUPLING AND WIRE LOADS} 1400 -520 0 0 0.3 0.3 {}
T {always on: five minimum NMOS in series cut the leakage while en_b is high in power-down} 0 -500 0 0 0.2 0.2 {}
T {PMOS only, because NMOS leak badly when hot; L = 2 um keeps the off leakage near 0.1 nA at ff 70 C. Mdis holds vddl at vss while the header is off, so that the cut counter never floats.} 400 -500 0 0 0.2 0.2 {}
T {powered from vddl, so en_core cannot rise before vddl; two W0.15/L10 in series charge the delay node slowly, the NMOS clears it at once when en falls} 800 -500 0 0 0.2 0.2 {}
T {holds vddl up through the clock edges of the sequencer} 1400 -500 0 0 0.2 0.2 {}
C {ipin.sym} -300 -700 0 0 {name=p1 lab=en}
C {iopin.sym} -300 -670 0 0 {name=p2 lab=vddl}
C {opin.sym} -260 -640 0 0 {name=p3 lab=en_core}
C {iopin.sym} -300 -610 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -580 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -320 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -350 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -320 0 0 {name=l2 lab=en}
C {lab_pin.sym} 60 -290 0 1 {name=l3 lab=en_b}
C {lab_pin.sym} 60 -320 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -200 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -230 0 1 {name=l5 lab=en_b}
C {lab_pin.sym} 20 -200 0 0 {name=l6 lab=en}
C {lab_pin.sym} 60 -170 0 1 {name=l7 lab=n1}
C {lab_pin.sym} 60 -200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -100 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -130 0 1 {name=l9 lab=n1}
C {lab_pin.sym} 20 -100 0 0 {name=l10 lab=en}
C {lab_pin.sym} 60 -70 0 1 {name=l11 lab=n2}
C {lab_pin.sym} 60 -100 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 0 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -30 0 1 {name=l13 lab=n2}
C {lab_pin.sym} 20 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 60 30 0 1 {name=l15 lab=n3}
C {lab_pin.sym} 60 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 100 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 70 0 1 {name=l17 lab=n3}
C {lab_pin.sym} 20 100 0 0 {name=l18 lab=en}
C {lab_pin.sym} 60 130 0 1 {name=l19 lab=n4}
C {lab_pin.sym} 60 100 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 200 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 170 0 1 {name=l21 lab=n4}
C {lab_pin.sym} 20 200 0 0 {name=l22 lab=en}
C {lab_pin.sym} 60 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 60 200 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -320 0 0 {name=M7 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -350 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 420 -320 0 0 {name=l26 lab=en_b}
C {lab_pin.sym} 460 -290 0 1 {name=l27 lab=vddl}
C {lab_pin.sym} 460 -320 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -320 0 0 {name=M8 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -350 0 1 {name=l29 lab=vddl}
C {lab_pin.sym} 820 -320 0 0 {name=l30 lab=en_b}
C {lab_pin.sym} 860 -290 0 1 {name=l31 lab=d1}
C {lab_pin.sym} 860 -320 0 1 {name=l32 lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -220 0 0 {name=M9 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -250 0 1 {name=l33 lab=d1}
C {lab_pin.sym} 820 -220 0 0 {name=l34 lab=en_b}
C {lab_pin.sym} 860 -190 0 1 {name=l35 lab=delay}
C {lab_pin.sym} 860 -220 0 1 {name=l36 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -100 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -130 0 1 {name=l37 lab=delay}
C {lab_pin.sym} 820 -100 0 0 {name=l38 lab=en_b}
C {lab_pin.sym} 860 -70 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 860 -100 0 1 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 -100 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 960 -130 0 1 {name=l41 lab=delay}
C {lab_pin.sym} 960 -70 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -320 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -350 0 1 {name=l43 lab=vddl}
C {lab_pin.sym} 1060 -320 0 0 {name=l44 lab=delay}
C {lab_pin.sym} 1100 -290 0 1 {name=l45 lab=delay_b}
C {lab_pin.sym} 1100 -320 0 1 {name=l46 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -220 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -250 0 1 {name=l47 lab=delay_b}
C {lab_pin.sym} 1060 -220 0 0 {name=l48 lab=delay}
C {lab_pin.sym} 1100 -190 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1100 -220 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -320 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -350 0 1 {name=l51 lab=vddl}
C {lab_pin.sym} 1220 -320 0 0 {name=l52 lab=delay_b}
C {lab_pin.sym} 1260 -290 0 1 {name=l53 lab=en_core}
C {lab_pin.sym} 1260 -320 0 1 {name=l54 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -220 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -250 0 1 {name=l55 lab=en_core}
C {lab_pin.sym} 1220 -220 0 0 {name=l56 lab=delay_b}
C {lab_pin.sym} 1260 -190 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1260 -220 0 1 {name=l58 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 -200 0 0 {name=C2 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -230 0 1 {name=l59 lab=vddl}
C {lab_pin.sym} 1440 -170 0 1 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 -200 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 -230 0 1 {name=l61 lab=en_b}
C {lab_pin.sym} 1560 -170 0 1 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 -200 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 -230 0 1 {name=l63 lab=delay_b}
C {lab_pin.sym} 1680 -170 0 1 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 -200 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 -230 0 1 {name=l65 lab=en_core}
C {lab_pin.sym} 1800 -170 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=Mdis l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=ldisa lab=vddl}
C {lab_pin.sym} 580 -300 0 0 {name=ldisb lab=en_b}
C {lab_pin.sym} 620 -270 0 1 {name=ldisc lab=vss}
C {lab_pin.sym} 620 -300 0 1 {name=ldisd lab=vss}
