v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -500 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -470 0 0 {name=p2 lab=inn}
C {opin.sym} -260 -440 0 0 {name=p3 lab=out}
C {ipin.sym} -300 -410 0 0 {name=p4 lab=nbias}
C {ipin.sym} -300 -380 0 0 {name=p5 lab=ncas}
C {iopin.sym} -300 -350 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -320 0 0 {name=p7 lab=vss}
T {INPUT PAIR} 0 -260 0 0 0.3 0.3 {}
T {A plain pair on one tail, without gm_dd's diffusors. Its linear range is near 60 mV instead of 95 mV, so the mirrors' mismatch puts a third less offset on envc, and the envelope rises by a small share of it. Half the tail current sets Gl near 80 nS (105 nS with two tails and the diffusors).} 0 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -180 0 0 {name=M1 l=2u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -210 0 1 {name=l1 lab=d1}
C {lab_pin.sym} 20 -180 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 60 -150 0 1 {name=l3 lab=s1}
C {lab_pin.sym} 60 -180 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -180 0 0 {name=M2 l=2u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -210 0 1 {name=l5 lab=d2}
C {lab_pin.sym} 580 -180 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 620 -150 0 1 {name=l7 lab=s1}
C {lab_pin.sym} 620 -180 0 1 {name=l8 lab=vss}
T {TAIL SINK} 0 60 0 0 0.3 0.3 {}
T {two W2/L8 in series, as in one of gm_dd's tails at four times the area; a single tail is common to both sides, so its mismatch sets no offset} 0 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 140 0 0 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 110 0 1 {name=l17 lab=s1}
C {lab_pin.sym} 20 140 0 0 {name=l18 lab=ncas}
C {lab_pin.sym} 60 170 0 1 {name=l19 lab=t1}
C {lab_pin.sym} 60 140 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 240 0 0 {name=M6a l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 210 0 1 {name=l21 lab=t1}
C {lab_pin.sym} 20 240 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 60 270 0 1 {name=l23 lab=u1}
C {lab_pin.sym} 60 240 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 240 0 0 {name=M6b l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 210 0 1 {name=l25 lab=u1}
C {lab_pin.sym} 140 240 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 180 270 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 180 240 0 1 {name=l28 lab=vss}
T {MIRRORS} 0 -620 0 0 0.3 0.3 {}
T {PMOS: each device two W8/L8 in series; NMOS: each of gm_dd's W0.5/L10 devices is two W1/L10 in series; W/L as in gm_dd at four times the area} 0 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -480 0 0 {name=M9a l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -510 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 20 -480 0 0 {name=l42 lab=d1}
C {lab_pin.sym} 60 -450 0 1 {name=l43 lab=pm9}
C {lab_pin.sym} 60 -480 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -480 0 0 {name=M9b l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -510 0 1 {name=l45 lab=pm9}
C {lab_pin.sym} 140 -480 0 0 {name=l46 lab=d1}
C {lab_pin.sym} 180 -450 0 1 {name=l47 lab=d1}
C {lab_pin.sym} 180 -480 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -480 0 0 {name=M10a l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -510 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 260 -480 0 0 {name=l50 lab=d1}
C {lab_pin.sym} 300 -450 0 1 {name=l51 lab=pm10}
C {lab_pin.sym} 300 -480 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -480 0 0 {name=M10b l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -510 0 1 {name=l53 lab=pm10}
C {lab_pin.sym} 380 -480 0 0 {name=l54 lab=d1}
C {lab_pin.sym} 420 -450 0 1 {name=l55 lab=out}
C {lab_pin.sym} 420 -480 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -480 0 0 {name=M11a l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -510 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 500 -480 0 0 {name=l58 lab=d2}
C {lab_pin.sym} 540 -450 0 1 {name=l59 lab=pm11}
C {lab_pin.sym} 540 -480 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -480 0 0 {name=M11b l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -510 0 1 {name=l61 lab=pm11}
C {lab_pin.sym} 620 -480 0 0 {name=l62 lab=d2}
C {lab_pin.sym} 660 -450 0 1 {name=l63 lab=d2}
C {lab_pin.sym} 660 -480 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -480 0 0 {name=M12a l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -510 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 740 -480 0 0 {name=l66 lab=d2}
C {lab_pin.sym} 780 -450 0 1 {name=l67 lab=pm12}
C {lab_pin.sym} 780 -480 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -480 0 0 {name=M12b l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -510 0 1 {name=l69 lab=pm12}
C {lab_pin.sym} 860 -480 0 0 {name=l70 lab=d2}
C {lab_pin.sym} 900 -450 0 1 {name=l71 lab=z}
C {lab_pin.sym} 900 -480 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=M13a1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l73 lab=d3}
C {lab_pin.sym} 980 -300 0 0 {name=l74 lab=d3}
C {lab_pin.sym} 1020 -270 0 1 {name=l75 lab=k13a}
C {lab_pin.sym} 1020 -300 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -300 0 0 {name=M13a2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -330 0 1 {name=l77 lab=k13a}
C {lab_pin.sym} 1100 -300 0 0 {name=l78 lab=d3}
C {lab_pin.sym} 1140 -270 0 1 {name=l79 lab=n13}
C {lab_pin.sym} 1140 -300 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -300 0 0 {name=M13b1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -330 0 1 {name=l81 lab=n13}
C {lab_pin.sym} 1220 -300 0 0 {name=l82 lab=d3}
C {lab_pin.sym} 1260 -270 0 1 {name=l83 lab=k13b}
C {lab_pin.sym} 1260 -300 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -300 0 0 {name=M13b2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -330 0 1 {name=l85 lab=k13b}
C {lab_pin.sym} 1340 -300 0 0 {name=l86 lab=d3}
C {lab_pin.sym} 1380 -270 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1380 -300 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -300 0 0 {name=M15a1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -330 0 1 {name=l89 lab=z}
C {lab_pin.sym} 1460 -300 0 0 {name=l90 lab=z}
C {lab_pin.sym} 1500 -270 0 1 {name=l91 lab=k15a}
C {lab_pin.sym} 1500 -300 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=M15a2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l93 lab=k15a}
C {lab_pin.sym} 1580 -300 0 0 {name=l94 lab=z}
C {lab_pin.sym} 1620 -270 0 1 {name=l95 lab=n15}
C {lab_pin.sym} 1620 -300 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -300 0 0 {name=M15b1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 -330 0 1 {name=l97 lab=n15}
C {lab_pin.sym} 1700 -300 0 0 {name=l98 lab=z}
C {lab_pin.sym} 1740 -270 0 1 {name=l99 lab=k15b}
C {lab_pin.sym} 1740 -300 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 -300 0 0 {name=M15b2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -330 0 1 {name=l101 lab=k15b}
C {lab_pin.sym} 1820 -300 0 0 {name=l102 lab=z}
C {lab_pin.sym} 1860 -270 0 1 {name=l103 lab=d3}
C {lab_pin.sym} 1860 -300 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=M14a1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l105 lab=y4}
C {lab_pin.sym} 980 -100 0 0 {name=l106 lab=d3}
C {lab_pin.sym} 1020 -70 0 1 {name=l107 lab=k14a}
C {lab_pin.sym} 1020 -100 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -100 0 0 {name=M14a2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -130 0 1 {name=l109 lab=k14a}
C {lab_pin.sym} 1100 -100 0 0 {name=l110 lab=d3}
C {lab_pin.sym} 1140 -70 0 1 {name=l111 lab=n14}
C {lab_pin.sym} 1140 -100 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -100 0 0 {name=M14b1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -130 0 1 {name=l113 lab=n14}
C {lab_pin.sym} 1220 -100 0 0 {name=l114 lab=d3}
C {lab_pin.sym} 1260 -70 0 1 {name=l115 lab=k14b}
C {lab_pin.sym} 1260 -100 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -100 0 0 {name=M14b2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -130 0 1 {name=l117 lab=k14b}
C {lab_pin.sym} 1340 -100 0 0 {name=l118 lab=d3}
C {lab_pin.sym} 1380 -70 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1380 -100 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -100 0 0 {name=M16a1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -130 0 1 {name=l121 lab=out}
C {lab_pin.sym} 1460 -100 0 0 {name=l122 lab=z}
C {lab_pin.sym} 1500 -70 0 1 {name=l123 lab=k16a}
C {lab_pin.sym} 1500 -100 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=M16a2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l125 lab=k16a}
C {lab_pin.sym} 1580 -100 0 0 {name=l126 lab=z}
C {lab_pin.sym} 1620 -70 0 1 {name=l127 lab=n16}
C {lab_pin.sym} 1620 -100 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -100 0 0 {name=M16b1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 -130 0 1 {name=l129 lab=n16}
C {lab_pin.sym} 1700 -100 0 0 {name=l130 lab=z}
C {lab_pin.sym} 1740 -70 0 1 {name=l131 lab=k16b}
C {lab_pin.sym} 1740 -100 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 -100 0 0 {name=M16b2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -130 0 1 {name=l133 lab=k16b}
C {lab_pin.sym} 1820 -100 0 0 {name=l134 lab=z}
C {lab_pin.sym} 1860 -70 0 1 {name=l135 lab=y4}
C {lab_pin.sym} 1860 -100 0 1 {name=l136 lab=vss}
T {WIRE LOADS} 900 60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 940 160 0 0 {name=C1 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 940 130 0 1 {name=l137 lab=d1}
C {lab_pin.sym} 940 190 0 1 {name=l138 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 160 0 0 {name=C2 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1040 130 0 1 {name=l139 lab=d2}
C {lab_pin.sym} 1040 190 0 1 {name=l140 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1140 160 0 0 {name=C3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1140 130 0 1 {name=l141 lab=d3}
C {lab_pin.sym} 1140 190 0 1 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 160 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1240 130 0 1 {name=l143 lab=out}
C {lab_pin.sym} 1240 190 0 1 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1340 160 0 0 {name=C5 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1340 130 0 1 {name=l145 lab=s1}
C {lab_pin.sym} 1340 190 0 1 {name=l146 lab=vss}
