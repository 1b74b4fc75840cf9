v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT PAIR} 0 -260 0 0 0.3 0.3 {}
T {DIFFUSORS} 360 -260 0 0 0.3 0.3 {}
T {TAIL SINKS} 0 60 0 0 0.3 0.3 {}
T {MIRRORS} 0 -620 0 0 0.3 0.3 {}
T {Self-cascodes: M1c and M2c, gated by the inputs and twice as strong, hold the drains of M1 and M2 near 1.4 Vt, so the drain effect no longer moves m with vdd. IC near 0.01} 0 -300 0 0 0.2 0.2 {}
T {Every device of the core is made of 1u/4u fingers, so that m does not move with narrow-width effects at the process corners. 6 diffusor fingers against a composite of 12 gives m = 0.5} 360 -280 0 0 0.2 0.2 {}
T {unit sink and cascode of the bias lines, 5 nA each; each sink is two W2/L8 in series (the W/L of one W1/L8 at four times the area) for the matching of the two tails and of every cell against the reference} 0 300 0 0 0.2 0.2 {}
T {NMOS mirror: stacked diodes, so the copy sees the diode's own VDS; each device two W0.5/L10 in series, so VGS stays near 3.5 Vt at ff and 70 C} 600 -700 0 0 0.2 0.2 {}
T {large gate area for flicker noise; diode nodes well under 1 pF (R6)} 0 -660 0 0 0.2 0.2 {}
C {ipin.sym} -300 -500 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -470 0 0 {name=p2 lab=inn}
C {opin.sym} -260 -440 0 0 {name=p3 lab=out}
C {ipin.sym} -300 -410 0 0 {name=p4 lab=nbias}
C {ipin.sym} -300 -380 0 0 {name=p5 lab=ncas}
C {iopin.sym} -300 -350 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -320 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -180 0 0 {name=M1 l=4u w=18u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -210 0 1 {name=l1 lab=x1}
C {lab_pin.sym} 20 -180 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 60 -150 0 1 {name=l3 lab=s1}
C {lab_pin.sym} 60 -180 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -180 0 0 {name=M2 l=4u w=18u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -210 0 1 {name=l5 lab=x2}
C {lab_pin.sym} 580 -180 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 620 -150 0 1 {name=l7 lab=s2}
C {lab_pin.sym} 620 -180 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -180 0 0 {name=M3 l=4u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -210 0 1 {name=l9 lab=s1}
C {lab_pin.sym} 340 -180 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 380 -150 0 1 {name=l11 lab=s2}
C {lab_pin.sym} 380 -180 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -180 0 0 {name=M4 l=4u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -210 0 1 {name=l13 lab=s2}
C {lab_pin.sym} 460 -180 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 500 -150 0 1 {name=l15 lab=s1}
C {lab_pin.sym} 500 -180 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 140 0 0 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 110 0 1 {name=l17 lab=s1}
C {lab_pin.sym} 20 140 0 0 {name=l18 lab=ncas}
C {lab_pin.sym} 60 170 0 1 {name=l19 lab=t1}
C {lab_pin.sym} 60 140 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 240 0 0 {name=M6a l=8u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 210 0 1 {name=lt6a1 lab=t1}
C {lab_pin.sym} 20 240 0 0 {name=lt6a2 lab=nbias}
C {lab_pin.sym} 60 270 0 1 {name=lt6a3 lab=t1m}
C {lab_pin.sym} 60 240 0 1 {name=lt6a4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 240 0 0 {name=M6b l=8u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 210 0 1 {name=lt6b1 lab=t1m}
C {lab_pin.sym} 160 240 0 0 {name=lt6b2 lab=nbias}
C {lab_pin.sym} 200 270 0 1 {name=lt6b3 lab=vss}
C {lab_pin.sym} 200 240 0 1 {name=lt6b4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 140 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 110 0 1 {name=l25 lab=s2}
C {lab_pin.sym} 580 140 0 0 {name=l26 lab=ncas}
C {lab_pin.sym} 620 170 0 1 {name=l27 lab=t2}
C {lab_pin.sym} 620 140 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=M8a l=8u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 210 0 1 {name=lt8a1 lab=t2}
C {lab_pin.sym} 580 240 0 0 {name=lt8a2 lab=nbias}
C {lab_pin.sym} 620 270 0 1 {name=lt8a3 lab=t2m}
C {lab_pin.sym} 620 240 0 1 {name=lt8a4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 240 0 0 {name=M8b l=8u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 210 0 1 {name=lt8b1 lab=t2m}
C {lab_pin.sym} 720 240 0 0 {name=lt8b2 lab=nbias}
C {lab_pin.sym} 760 270 0 1 {name=lt8b3 lab=vss}
C {lab_pin.sym} 760 240 0 1 {name=lt8b4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -480 0 0 {name=M9 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -510 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 20 -480 0 0 {name=l34 lab=d1}
C {lab_pin.sym} 60 -450 0 1 {name=l35 lab=d1}
C {lab_pin.sym} 60 -480 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -480 0 0 {name=M10 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -510 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 180 -480 0 0 {name=l38 lab=d1}
C {lab_pin.sym} 220 -450 0 1 {name=l39 lab=out}
C {lab_pin.sym} 220 -480 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -480 0 0 {name=M11 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -510 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 580 -480 0 0 {name=l42 lab=d2}
C {lab_pin.sym} 620 -450 0 1 {name=l43 lab=d2}
C {lab_pin.sym} 620 -480 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -480 0 0 {name=M12 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -510 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 740 -480 0 0 {name=l46 lab=d2}
C {lab_pin.sym} 780 -450 0 1 {name=l47 lab=z}
C {lab_pin.sym} 780 -480 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=M13a l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l100 lab=d3}
C {lab_pin.sym} 980 -300 0 0 {name=l101 lab=d3}
C {lab_pin.sym} 1020 -270 0 1 {name=l102 lab=n13}
C {lab_pin.sym} 1020 -300 0 1 {name=l103 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=M13b l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l104 lab=n13}
C {lab_pin.sym} 980 -200 0 0 {name=l105 lab=d3}
C {lab_pin.sym} 1020 -170 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1020 -200 0 1 {name=l107 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -300 0 0 {name=M15a l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -330 0 1 {name=l108 lab=z}
C {lab_pin.sym} 1100 -300 0 0 {name=l109 lab=z}
C {lab_pin.sym} 1140 -270 0 1 {name=l110 lab=n15}
C {lab_pin.sym} 1140 -300 0 1 {name=l111 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -200 0 0 {name=M15b l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -230 0 1 {name=l112 lab=n15}
C {lab_pin.sym} 1100 -200 0 0 {name=l113 lab=z}
C {lab_pin.sym} 1140 -170 0 1 {name=l114 lab=d3}
C {lab_pin.sym} 1140 -200 0 1 {name=l115 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -300 0 0 {name=M14a l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -330 0 1 {name=l116 lab=y4}
C {lab_pin.sym} 1220 -300 0 0 {name=l117 lab=d3}
C {lab_pin.sym} 1260 -270 0 1 {name=l118 lab=n14}
C {lab_pin.sym} 1260 -300 0 1 {name=l119 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -200 0 0 {name=M14b l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -230 0 1 {name=l120 lab=n14}
C {lab_pin.sym} 1220 -200 0 0 {name=l121 lab=d3}
C {lab_pin.sym} 1260 -170 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 1260 -200 0 1 {name=l123 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -300 0 0 {name=M16a l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -330 0 1 {name=l124 lab=out}
C {lab_pin.sym} 1340 -300 0 0 {name=l125 lab=z}
C {lab_pin.sym} 1380 -270 0 1 {name=l126 lab=n16}
C {lab_pin.sym} 1380 -300 0 1 {name=l127 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -200 0 0 {name=M16b l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -230 0 1 {name=l128 lab=n16}
C {lab_pin.sym} 1340 -200 0 0 {name=l129 lab=z}
C {lab_pin.sym} 1380 -170 0 1 {name=l130 lab=y4}
C {lab_pin.sym} 1380 -200 0 1 {name=l131 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -340 0 0 {name=M1c l=4u w=36u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -370 0 1 {name=l132 lab=d1}
C {lab_pin.sym} 20 -340 0 0 {name=l133 lab=inp}
C {lab_pin.sym} 60 -310 0 1 {name=l134 lab=x1}
C {lab_pin.sym} 60 -340 0 1 {name=l135 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -340 0 0 {name=M2c l=4u w=36u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -370 0 1 {name=l136 lab=d2}
C {lab_pin.sym} 580 -340 0 0 {name=l137 lab=inn}
C {lab_pin.sym} 620 -310 0 1 {name=l138 lab=x2}
C {lab_pin.sym} 620 -340 0 1 {name=l139 lab=vss}
