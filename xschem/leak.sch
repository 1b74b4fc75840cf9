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
C {iopin.sym} -300 -380 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -350 0 0 {name=p6 lab=vss}
T {MIRRORS} 0 -1260 0 0 0.3 0.3 {}
T {The three mirrors set most of the offset, which the degeneration raises with the linear range. PMOS: each device four W16/L8 in series (W16/L32, four times the area of two W8/L8); NMOS: each of gm_dd's W0.5/L10 devices six W2/L10 in series (W2/L60, six times the area of two W1/L10). Over 18 samples at typ the offset times Gl has a sigma of 35 pA, against 74 pA for the plain pair on W8/L8 and W1/L10 units. Longer NMOS stacks tilt the copy when hot (+75 pA at ff, 70 C with eight units, -44 pA with four); six leave 11 pA.} 0 -1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -1180 0 0 {name=M9_1 l=8u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -1210 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -1180 0 0 {name=l2 lab=d1}
C {lab_pin.sym} 60 -1150 0 1 {name=l3 lab=m9_1}
C {lab_pin.sym} 60 -1180 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -1180 0 0 {name=M9_2 l=8u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -1210 0 1 {name=l5 lab=m9_1}
C {lab_pin.sym} 140 -1180 0 0 {name=l6 lab=d1}
C {lab_pin.sym} 180 -1150 0 1 {name=l7 lab=m9_2}
C {lab_pin.sym} 180 -1180 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -1180 0 0 {name=M9_3 l=8u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -1210 0 1 {name=l9 lab=m9_2}
C {lab_pin.sym} 260 -1180 0 0 {name=l10 lab=d1}
C {lab_pin.sym} 300 -1150 0 1 {name=l11 lab=m9_3}
C {lab_pin.sym} 300 -1180 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1180 0 0 {name=M9_4 l=8u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -1210 0 1 {name=l13 lab=m9_3}
C {lab_pin.sym} 380 -1180 0 0 {name=l14 lab=d1}
C {lab_pin.sym} 420 -1150 0 1 {name=l15 lab=d1}
C {lab_pin.sym} 420 -1180 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -1090 0 0 {name=M10_1 l=8u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -1120 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 -1090 0 0 {name=l18 lab=d1}
C {lab_pin.sym} 60 -1060 0 1 {name=l19 lab=m10_1}
C {lab_pin.sym} 60 -1090 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -1090 0 0 {name=M10_2 l=8u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -1120 0 1 {name=l21 lab=m10_1}
C {lab_pin.sym} 140 -1090 0 0 {name=l22 lab=d1}
C {lab_pin.sym} 180 -1060 0 1 {name=l23 lab=m10_2}
C {lab_pin.sym} 180 -1090 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -1090 0 0 {name=M10_3 l=8u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -1120 0 1 {name=l25 lab=m10_2}
C {lab_pin.sym} 260 -1090 0 0 {name=l26 lab=d1}
C {lab_pin.sym} 300 -1060 0 1 {name=l27 lab=m10_3}
C {lab_pin.sym} 300 -1090 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1090 0 0 {name=M10_4 l=8u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -1120 0 1 {name=l29 lab=m10_3}
C {lab_pin.sym} 380 -1090 0 0 {name=l30 lab=d1}
C {lab_pin.sym} 420 -1060 0 1 {name=l31 lab=out}
C {lab_pin.sym} 420 -1090 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -1000 0 0 {name=M11_1 l=8u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -1030 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 20 -1000 0 0 {name=l34 lab=d2}
C {lab_pin.sym} 60 -970 0 1 {name=l35 lab=m11_1}
C {lab_pin.sym} 60 -1000 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -1000 0 0 {name=M11_2 l=8u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -1030 0 1 {name=l37 lab=m11_1}
C {lab_pin.sym} 140 -1000 0 0 {name=l38 lab=d2}
C {lab_pin.sym} 180 -970 0 1 {name=l39 lab=m11_2}
C {lab_pin.sym} 180 -1000 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -1000 0 0 {name=M11_3 l=8u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -1030 0 1 {name=l41 lab=m11_2}
C {lab_pin.sym} 260 -1000 0 0 {name=l42 lab=d2}
C {lab_pin.sym} 300 -970 0 1 {name=l43 lab=m11_3}
C {lab_pin.sym} 300 -1000 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1000 0 0 {name=M11_4 l=8u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -1030 0 1 {name=l45 lab=m11_3}
C {lab_pin.sym} 380 -1000 0 0 {name=l46 lab=d2}
C {lab_pin.sym} 420 -970 0 1 {name=l47 lab=d2}
C {lab_pin.sym} 420 -1000 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -910 0 0 {name=M12_1 l=8u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -940 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 20 -910 0 0 {name=l50 lab=d2}
C {lab_pin.sym} 60 -880 0 1 {name=l51 lab=m12_1}
C {lab_pin.sym} 60 -910 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -910 0 0 {name=M12_2 l=8u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -940 0 1 {name=l53 lab=m12_1}
C {lab_pin.sym} 140 -910 0 0 {name=l54 lab=d2}
C {lab_pin.sym} 180 -880 0 1 {name=l55 lab=m12_2}
C {lab_pin.sym} 180 -910 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -910 0 0 {name=M12_3 l=8u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -940 0 1 {name=l57 lab=m12_2}
C {lab_pin.sym} 260 -910 0 0 {name=l58 lab=d2}
C {lab_pin.sym} 300 -880 0 1 {name=l59 lab=m12_3}
C {lab_pin.sym} 300 -910 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -910 0 0 {name=M12_4 l=8u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -940 0 1 {name=l61 lab=m12_3}
C {lab_pin.sym} 380 -910 0 0 {name=l62 lab=d2}
C {lab_pin.sym} 420 -880 0 1 {name=l63 lab=z}
C {lab_pin.sym} 420 -910 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1180 0 0 {name=M13a_1 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -1210 0 1 {name=l65 lab=d3}
C {lab_pin.sym} 580 -1180 0 0 {name=l66 lab=d3}
C {lab_pin.sym} 620 -1150 0 1 {name=l67 lab=m13a_1}
C {lab_pin.sym} 620 -1180 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -1180 0 0 {name=M13a_2 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -1210 0 1 {name=l69 lab=m13a_1}
C {lab_pin.sym} 700 -1180 0 0 {name=l70 lab=d3}
C {lab_pin.sym} 740 -1150 0 1 {name=l71 lab=m13a_2}
C {lab_pin.sym} 740 -1180 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -1180 0 0 {name=M13a_3 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -1210 0 1 {name=l73 lab=m13a_2}
C {lab_pin.sym} 820 -1180 0 0 {name=l74 lab=d3}
C {lab_pin.sym} 860 -1150 0 1 {name=l75 lab=m13a_3}
C {lab_pin.sym} 860 -1180 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -1180 0 0 {name=M13a_4 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -1210 0 1 {name=l77 lab=m13a_3}
C {lab_pin.sym} 940 -1180 0 0 {name=l78 lab=d3}
C {lab_pin.sym} 980 -1150 0 1 {name=l79 lab=m13a_4}
C {lab_pin.sym} 980 -1180 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -1180 0 0 {name=M13a_5 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -1210 0 1 {name=l81 lab=m13a_4}
C {lab_pin.sym} 1060 -1180 0 0 {name=l82 lab=d3}
C {lab_pin.sym} 1100 -1150 0 1 {name=l83 lab=m13a_5}
C {lab_pin.sym} 1100 -1180 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1180 0 0 {name=M13a_6 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -1210 0 1 {name=l85 lab=m13a_5}
C {lab_pin.sym} 1180 -1180 0 0 {name=l86 lab=d3}
C {lab_pin.sym} 1220 -1150 0 1 {name=l87 lab=n13}
C {lab_pin.sym} 1220 -1180 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -1180 0 0 {name=M13b_1 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -1210 0 1 {name=l89 lab=n13}
C {lab_pin.sym} 1360 -1180 0 0 {name=l90 lab=d3}
C {lab_pin.sym} 1400 -1150 0 1 {name=l91 lab=m13b_1}
C {lab_pin.sym} 1400 -1180 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -1180 0 0 {name=M13b_2 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -1210 0 1 {name=l93 lab=m13b_1}
C {lab_pin.sym} 1480 -1180 0 0 {name=l94 lab=d3}
C {lab_pin.sym} 1520 -1150 0 1 {name=l95 lab=m13b_2}
C {lab_pin.sym} 1520 -1180 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -1180 0 0 {name=M13b_3 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 -1210 0 1 {name=l97 lab=m13b_2}
C {lab_pin.sym} 1600 -1180 0 0 {name=l98 lab=d3}
C {lab_pin.sym} 1640 -1150 0 1 {name=l99 lab=m13b_3}
C {lab_pin.sym} 1640 -1180 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -1180 0 0 {name=M13b_4 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 -1210 0 1 {name=l101 lab=m13b_3}
C {lab_pin.sym} 1720 -1180 0 0 {name=l102 lab=d3}
C {lab_pin.sym} 1760 -1150 0 1 {name=l103 lab=m13b_4}
C {lab_pin.sym} 1760 -1180 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -1180 0 0 {name=M13b_5 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -1210 0 1 {name=l105 lab=m13b_4}
C {lab_pin.sym} 1840 -1180 0 0 {name=l106 lab=d3}
C {lab_pin.sym} 1880 -1150 0 1 {name=l107 lab=m13b_5}
C {lab_pin.sym} 1880 -1180 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -1180 0 0 {name=M13b_6 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -1210 0 1 {name=l109 lab=m13b_5}
C {lab_pin.sym} 1960 -1180 0 0 {name=l110 lab=d3}
C {lab_pin.sym} 2000 -1150 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2000 -1180 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1090 0 0 {name=M15a_1 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -1120 0 1 {name=l113 lab=z}
C {lab_pin.sym} 580 -1090 0 0 {name=l114 lab=z}
C {lab_pin.sym} 620 -1060 0 1 {name=l115 lab=m15a_1}
C {lab_pin.sym} 620 -1090 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -1090 0 0 {name=M15a_2 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -1120 0 1 {name=l117 lab=m15a_1}
C {lab_pin.sym} 700 -1090 0 0 {name=l118 lab=z}
C {lab_pin.sym} 740 -1060 0 1 {name=l119 lab=m15a_2}
C {lab_pin.sym} 740 -1090 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -1090 0 0 {name=M15a_3 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -1120 0 1 {name=l121 lab=m15a_2}
C {lab_pin.sym} 820 -1090 0 0 {name=l122 lab=z}
C {lab_pin.sym} 860 -1060 0 1 {name=l123 lab=m15a_3}
C {lab_pin.sym} 860 -1090 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -1090 0 0 {name=M15a_4 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -1120 0 1 {name=l125 lab=m15a_3}
C {lab_pin.sym} 940 -1090 0 0 {name=l126 lab=z}
C {lab_pin.sym} 980 -1060 0 1 {name=l127 lab=m15a_4}
C {lab_pin.sym} 980 -1090 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -1090 0 0 {name=M15a_5 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -1120 0 1 {name=l129 lab=m15a_4}
C {lab_pin.sym} 1060 -1090 0 0 {name=l130 lab=z}
C {lab_pin.sym} 1100 -1060 0 1 {name=l131 lab=m15a_5}
C {lab_pin.sym} 1100 -1090 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1090 0 0 {name=M15a_6 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -1120 0 1 {name=l133 lab=m15a_5}
C {lab_pin.sym} 1180 -1090 0 0 {name=l134 lab=z}
C {lab_pin.sym} 1220 -1060 0 1 {name=l135 lab=n15}
C {lab_pin.sym} 1220 -1090 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -1090 0 0 {name=M15b_1 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -1120 0 1 {name=l137 lab=n15}
C {lab_pin.sym} 1360 -1090 0 0 {name=l138 lab=z}
C {lab_pin.sym} 1400 -1060 0 1 {name=l139 lab=m15b_1}
C {lab_pin.sym} 1400 -1090 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -1090 0 0 {name=M15b_2 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -1120 0 1 {name=l141 lab=m15b_1}
C {lab_pin.sym} 1480 -1090 0 0 {name=l142 lab=z}
C {lab_pin.sym} 1520 -1060 0 1 {name=l143 lab=m15b_2}
C {lab_pin.sym} 1520 -1090 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -1090 0 0 {name=M15b_3 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 -1120 0 1 {name=l145 lab=m15b_2}
C {lab_pin.sym} 1600 -1090 0 0 {name=l146 lab=z}
C {lab_pin.sym} 1640 -1060 0 1 {name=l147 lab=m15b_3}
C {lab_pin.sym} 1640 -1090 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -1090 0 0 {name=M15b_4 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 -1120 0 1 {name=l149 lab=m15b_3}
C {lab_pin.sym} 1720 -1090 0 0 {name=l150 lab=z}
C {lab_pin.sym} 1760 -1060 0 1 {name=l151 lab=m15b_4}
C {lab_pin.sym} 1760 -1090 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -1090 0 0 {name=M15b_5 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -1120 0 1 {name=l153 lab=m15b_4}
C {lab_pin.sym} 1840 -1090 0 0 {name=l154 lab=z}
C {lab_pin.sym} 1880 -1060 0 1 {name=l155 lab=m15b_5}
C {lab_pin.sym} 1880 -1090 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -1090 0 0 {name=M15b_6 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -1120 0 1 {name=l157 lab=m15b_5}
C {lab_pin.sym} 1960 -1090 0 0 {name=l158 lab=z}
C {lab_pin.sym} 2000 -1060 0 1 {name=l159 lab=d3}
C {lab_pin.sym} 2000 -1090 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1000 0 0 {name=M14a_1 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -1030 0 1 {name=l161 lab=y4}
C {lab_pin.sym} 580 -1000 0 0 {name=l162 lab=d3}
C {lab_pin.sym} 620 -970 0 1 {name=l163 lab=m14a_1}
C {lab_pin.sym} 620 -1000 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -1000 0 0 {name=M14a_2 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -1030 0 1 {name=l165 lab=m14a_1}
C {lab_pin.sym} 700 -1000 0 0 {name=l166 lab=d3}
C {lab_pin.sym} 740 -970 0 1 {name=l167 lab=m14a_2}
C {lab_pin.sym} 740 -1000 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -1000 0 0 {name=M14a_3 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -1030 0 1 {name=l169 lab=m14a_2}
C {lab_pin.sym} 820 -1000 0 0 {name=l170 lab=d3}
C {lab_pin.sym} 860 -970 0 1 {name=l171 lab=m14a_3}
C {lab_pin.sym} 860 -1000 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -1000 0 0 {name=M14a_4 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -1030 0 1 {name=l173 lab=m14a_3}
C {lab_pin.sym} 940 -1000 0 0 {name=l174 lab=d3}
C {lab_pin.sym} 980 -970 0 1 {name=l175 lab=m14a_4}
C {lab_pin.sym} 980 -1000 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -1000 0 0 {name=M14a_5 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -1030 0 1 {name=l177 lab=m14a_4}
C {lab_pin.sym} 1060 -1000 0 0 {name=l178 lab=d3}
C {lab_pin.sym} 1100 -970 0 1 {name=l179 lab=m14a_5}
C {lab_pin.sym} 1100 -1000 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1000 0 0 {name=M14a_6 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -1030 0 1 {name=l181 lab=m14a_5}
C {lab_pin.sym} 1180 -1000 0 0 {name=l182 lab=d3}
C {lab_pin.sym} 1220 -970 0 1 {name=l183 lab=n14}
C {lab_pin.sym} 1220 -1000 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -1000 0 0 {name=M14b_1 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -1030 0 1 {name=l185 lab=n14}
C {lab_pin.sym} 1360 -1000 0 0 {name=l186 lab=d3}
C {lab_pin.sym} 1400 -970 0 1 {name=l187 lab=m14b_1}
C {lab_pin.sym} 1400 -1000 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -1000 0 0 {name=M14b_2 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -1030 0 1 {name=l189 lab=m14b_1}
C {lab_pin.sym} 1480 -1000 0 0 {name=l190 lab=d3}
C {lab_pin.sym} 1520 -970 0 1 {name=l191 lab=m14b_2}
C {lab_pin.sym} 1520 -1000 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -1000 0 0 {name=M14b_3 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 -1030 0 1 {name=l193 lab=m14b_2}
C {lab_pin.sym} 1600 -1000 0 0 {name=l194 lab=d3}
C {lab_pin.sym} 1640 -970 0 1 {name=l195 lab=m14b_3}
C {lab_pin.sym} 1640 -1000 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -1000 0 0 {name=M14b_4 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 -1030 0 1 {name=l197 lab=m14b_3}
C {lab_pin.sym} 1720 -1000 0 0 {name=l198 lab=d3}
C {lab_pin.sym} 1760 -970 0 1 {name=l199 lab=m14b_4}
C {lab_pin.sym} 1760 -1000 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -1000 0 0 {name=M14b_5 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -1030 0 1 {name=l201 lab=m14b_4}
C {lab_pin.sym} 1840 -1000 0 0 {name=l202 lab=d3}
C {lab_pin.sym} 1880 -970 0 1 {name=l203 lab=m14b_5}
C {lab_pin.sym} 1880 -1000 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -1000 0 0 {name=M14b_6 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -1030 0 1 {name=l205 lab=m14b_5}
C {lab_pin.sym} 1960 -1000 0 0 {name=l206 lab=d3}
C {lab_pin.sym} 2000 -970 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 2000 -1000 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -910 0 0 {name=M16a_1 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -940 0 1 {name=l209 lab=out}
C {lab_pin.sym} 580 -910 0 0 {name=l210 lab=z}
C {lab_pin.sym} 620 -880 0 1 {name=l211 lab=m16a_1}
C {lab_pin.sym} 620 -910 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -910 0 0 {name=M16a_2 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -940 0 1 {name=l213 lab=m16a_1}
C {lab_pin.sym} 700 -910 0 0 {name=l214 lab=z}
C {lab_pin.sym} 740 -880 0 1 {name=l215 lab=m16a_2}
C {lab_pin.sym} 740 -910 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -910 0 0 {name=M16a_3 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -940 0 1 {name=l217 lab=m16a_2}
C {lab_pin.sym} 820 -910 0 0 {name=l218 lab=z}
C {lab_pin.sym} 860 -880 0 1 {name=l219 lab=m16a_3}
C {lab_pin.sym} 860 -910 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -910 0 0 {name=M16a_4 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -940 0 1 {name=l221 lab=m16a_3}
C {lab_pin.sym} 940 -910 0 0 {name=l222 lab=z}
C {lab_pin.sym} 980 -880 0 1 {name=l223 lab=m16a_4}
C {lab_pin.sym} 980 -910 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -910 0 0 {name=M16a_5 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -940 0 1 {name=l225 lab=m16a_4}
C {lab_pin.sym} 1060 -910 0 0 {name=l226 lab=z}
C {lab_pin.sym} 1100 -880 0 1 {name=l227 lab=m16a_5}
C {lab_pin.sym} 1100 -910 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -910 0 0 {name=M16a_6 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -940 0 1 {name=l229 lab=m16a_5}
C {lab_pin.sym} 1180 -910 0 0 {name=l230 lab=z}
C {lab_pin.sym} 1220 -880 0 1 {name=l231 lab=n16}
C {lab_pin.sym} 1220 -910 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -910 0 0 {name=M16b_1 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -940 0 1 {name=l233 lab=n16}
C {lab_pin.sym} 1360 -910 0 0 {name=l234 lab=z}
C {lab_pin.sym} 1400 -880 0 1 {name=l235 lab=m16b_1}
C {lab_pin.sym} 1400 -910 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -910 0 0 {name=M16b_2 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -940 0 1 {name=l237 lab=m16b_1}
C {lab_pin.sym} 1480 -910 0 0 {name=l238 lab=z}
C {lab_pin.sym} 1520 -880 0 1 {name=l239 lab=m16b_2}
C {lab_pin.sym} 1520 -910 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -910 0 0 {name=M16b_3 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 -940 0 1 {name=l241 lab=m16b_2}
C {lab_pin.sym} 1600 -910 0 0 {name=l242 lab=z}
C {lab_pin.sym} 1640 -880 0 1 {name=l243 lab=m16b_3}
C {lab_pin.sym} 1640 -910 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -910 0 0 {name=M16b_4 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 -940 0 1 {name=l245 lab=m16b_3}
C {lab_pin.sym} 1720 -910 0 0 {name=l246 lab=z}
C {lab_pin.sym} 1760 -880 0 1 {name=l247 lab=m16b_4}
C {lab_pin.sym} 1760 -910 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -910 0 0 {name=M16b_5 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -940 0 1 {name=l249 lab=m16b_4}
C {lab_pin.sym} 1840 -910 0 0 {name=l250 lab=z}
C {lab_pin.sym} 1880 -880 0 1 {name=l251 lab=m16b_5}
C {lab_pin.sym} 1880 -910 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -910 0 0 {name=M16b_6 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -940 0 1 {name=l253 lab=m16b_5}
C {lab_pin.sym} 1960 -910 0 0 {name=l254 lab=z}
C {lab_pin.sym} 2000 -880 0 1 {name=l255 lab=y4}
C {lab_pin.sym} 2000 -910 0 1 {name=l256 lab=vss}
T {INPUT PAIR AND DEGENERATION} 0 -760 0 0 0.3 0.3 {}
T {Each input device sits on two stacked diodes to the one tail, so its source follows a share of its gate: kappa falls to about kappa^3/(1+kappa+kappa^2), the linear range is near 160 mV instead of 62 mV for a plain pair, and Gl is near 25 nS instead of 81 nS from the same 5 nA. The envelope rises near 70 mV at the 1% THD input, 2 to 3% above the straight line at 60 mV. Pair W32/L16 (two W32/L8) and diodes W8/L64 (eight W8/L8): the low W/L of the diodes keeps their VGS up when hot, so Gl stays within 25 to 26 nS over the corners, and the wide pair leaves c near 0.25 V for the tail at ss, 1.08 V and 0 C. The pair's drains sit on the PMOS diodes, so it stays saturated with the output on its own gate.} 0 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -700 0 0 {name=M1_1 l=8u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -730 0 1 {name=l257 lab=d1}
C {lab_pin.sym} 20 -700 0 0 {name=l258 lab=inp}
C {lab_pin.sym} 60 -670 0 1 {name=l259 lab=m1_1}
C {lab_pin.sym} 60 -700 0 1 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -700 0 0 {name=M1_2 l=8u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -730 0 1 {name=l261 lab=m1_1}
C {lab_pin.sym} 140 -700 0 0 {name=l262 lab=inp}
C {lab_pin.sym} 180 -670 0 1 {name=l263 lab=s1}
C {lab_pin.sym} 180 -700 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -700 0 0 {name=M2_1 l=8u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -730 0 1 {name=l265 lab=d2}
C {lab_pin.sym} 320 -700 0 0 {name=l266 lab=inn}
C {lab_pin.sym} 360 -670 0 1 {name=l267 lab=m2_1}
C {lab_pin.sym} 360 -700 0 1 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -700 0 0 {name=M2_2 l=8u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -730 0 1 {name=l269 lab=m2_1}
C {lab_pin.sym} 440 -700 0 0 {name=l270 lab=inn}
C {lab_pin.sym} 480 -670 0 1 {name=l271 lab=s2}
C {lab_pin.sym} 480 -700 0 1 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -610 0 0 {name=MD1a_1 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -640 0 1 {name=l273 lab=s1}
C {lab_pin.sym} 20 -610 0 0 {name=l274 lab=s1}
C {lab_pin.sym} 60 -580 0 1 {name=l275 lab=md1a_1}
C {lab_pin.sym} 60 -610 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -610 0 0 {name=MD1a_2 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -640 0 1 {name=l277 lab=md1a_1}
C {lab_pin.sym} 140 -610 0 0 {name=l278 lab=s1}
C {lab_pin.sym} 180 -580 0 1 {name=l279 lab=md1a_2}
C {lab_pin.sym} 180 -610 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -610 0 0 {name=MD1a_3 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -640 0 1 {name=l281 lab=md1a_2}
C {lab_pin.sym} 260 -610 0 0 {name=l282 lab=s1}
C {lab_pin.sym} 300 -580 0 1 {name=l283 lab=md1a_3}
C {lab_pin.sym} 300 -610 0 1 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -610 0 0 {name=MD1a_4 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -640 0 1 {name=l285 lab=md1a_3}
C {lab_pin.sym} 380 -610 0 0 {name=l286 lab=s1}
C {lab_pin.sym} 420 -580 0 1 {name=l287 lab=md1a_4}
C {lab_pin.sym} 420 -610 0 1 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -610 0 0 {name=MD1a_5 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -640 0 1 {name=l289 lab=md1a_4}
C {lab_pin.sym} 500 -610 0 0 {name=l290 lab=s1}
C {lab_pin.sym} 540 -580 0 1 {name=l291 lab=md1a_5}
C {lab_pin.sym} 540 -610 0 1 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -610 0 0 {name=MD1a_6 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -640 0 1 {name=l293 lab=md1a_5}
C {lab_pin.sym} 620 -610 0 0 {name=l294 lab=s1}
C {lab_pin.sym} 660 -580 0 1 {name=l295 lab=md1a_6}
C {lab_pin.sym} 660 -610 0 1 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -610 0 0 {name=MD1a_7 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -640 0 1 {name=l297 lab=md1a_6}
C {lab_pin.sym} 740 -610 0 0 {name=l298 lab=s1}
C {lab_pin.sym} 780 -580 0 1 {name=l299 lab=md1a_7}
C {lab_pin.sym} 780 -610 0 1 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -610 0 0 {name=MD1a_8 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -640 0 1 {name=l301 lab=md1a_7}
C {lab_pin.sym} 860 -610 0 0 {name=l302 lab=s1}
C {lab_pin.sym} 900 -580 0 1 {name=l303 lab=s1p}
C {lab_pin.sym} 900 -610 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -520 0 0 {name=MD1b_1 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -550 0 1 {name=l305 lab=s1p}
C {lab_pin.sym} 20 -520 0 0 {name=l306 lab=s1p}
C {lab_pin.sym} 60 -490 0 1 {name=l307 lab=md1b_1}
C {lab_pin.sym} 60 -520 0 1 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -520 0 0 {name=MD1b_2 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -550 0 1 {name=l309 lab=md1b_1}
C {lab_pin.sym} 140 -520 0 0 {name=l310 lab=s1p}
C {lab_pin.sym} 180 -490 0 1 {name=l311 lab=md1b_2}
C {lab_pin.sym} 180 -520 0 1 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -520 0 0 {name=MD1b_3 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -550 0 1 {name=l313 lab=md1b_2}
C {lab_pin.sym} 260 -520 0 0 {name=l314 lab=s1p}
C {lab_pin.sym} 300 -490 0 1 {name=l315 lab=md1b_3}
C {lab_pin.sym} 300 -520 0 1 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -520 0 0 {name=MD1b_4 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -550 0 1 {name=l317 lab=md1b_3}
C {lab_pin.sym} 380 -520 0 0 {name=l318 lab=s1p}
C {lab_pin.sym} 420 -490 0 1 {name=l319 lab=md1b_4}
C {lab_pin.sym} 420 -520 0 1 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -520 0 0 {name=MD1b_5 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -550 0 1 {name=l321 lab=md1b_4}
C {lab_pin.sym} 500 -520 0 0 {name=l322 lab=s1p}
C {lab_pin.sym} 540 -490 0 1 {name=l323 lab=md1b_5}
C {lab_pin.sym} 540 -520 0 1 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -520 0 0 {name=MD1b_6 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -550 0 1 {name=l325 lab=md1b_5}
C {lab_pin.sym} 620 -520 0 0 {name=l326 lab=s1p}
C {lab_pin.sym} 660 -490 0 1 {name=l327 lab=md1b_6}
C {lab_pin.sym} 660 -520 0 1 {name=l328 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -520 0 0 {name=MD1b_7 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -550 0 1 {name=l329 lab=md1b_6}
C {lab_pin.sym} 740 -520 0 0 {name=l330 lab=s1p}
C {lab_pin.sym} 780 -490 0 1 {name=l331 lab=md1b_7}
C {lab_pin.sym} 780 -520 0 1 {name=l332 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -520 0 0 {name=MD1b_8 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -550 0 1 {name=l333 lab=md1b_7}
C {lab_pin.sym} 860 -520 0 0 {name=l334 lab=s1p}
C {lab_pin.sym} 900 -490 0 1 {name=l335 lab=c}
C {lab_pin.sym} 900 -520 0 1 {name=l336 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -430 0 0 {name=MD2a_1 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -460 0 1 {name=l337 lab=s2}
C {lab_pin.sym} 20 -430 0 0 {name=l338 lab=s2}
C {lab_pin.sym} 60 -400 0 1 {name=l339 lab=md2a_1}
C {lab_pin.sym} 60 -430 0 1 {name=l340 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -430 0 0 {name=MD2a_2 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -460 0 1 {name=l341 lab=md2a_1}
C {lab_pin.sym} 140 -430 0 0 {name=l342 lab=s2}
C {lab_pin.sym} 180 -400 0 1 {name=l343 lab=md2a_2}
C {lab_pin.sym} 180 -430 0 1 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -430 0 0 {name=MD2a_3 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -460 0 1 {name=l345 lab=md2a_2}
C {lab_pin.sym} 260 -430 0 0 {name=l346 lab=s2}
C {lab_pin.sym} 300 -400 0 1 {name=l347 lab=md2a_3}
C {lab_pin.sym} 300 -430 0 1 {name=l348 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -430 0 0 {name=MD2a_4 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -460 0 1 {name=l349 lab=md2a_3}
C {lab_pin.sym} 380 -430 0 0 {name=l350 lab=s2}
C {lab_pin.sym} 420 -400 0 1 {name=l351 lab=md2a_4}
C {lab_pin.sym} 420 -430 0 1 {name=l352 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -430 0 0 {name=MD2a_5 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -460 0 1 {name=l353 lab=md2a_4}
C {lab_pin.sym} 500 -430 0 0 {name=l354 lab=s2}
C {lab_pin.sym} 540 -400 0 1 {name=l355 lab=md2a_5}
C {lab_pin.sym} 540 -430 0 1 {name=l356 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -430 0 0 {name=MD2a_6 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -460 0 1 {name=l357 lab=md2a_5}
C {lab_pin.sym} 620 -430 0 0 {name=l358 lab=s2}
C {lab_pin.sym} 660 -400 0 1 {name=l359 lab=md2a_6}
C {lab_pin.sym} 660 -430 0 1 {name=l360 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -430 0 0 {name=MD2a_7 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -460 0 1 {name=l361 lab=md2a_6}
C {lab_pin.sym} 740 -430 0 0 {name=l362 lab=s2}
C {lab_pin.sym} 780 -400 0 1 {name=l363 lab=md2a_7}
C {lab_pin.sym} 780 -430 0 1 {name=l364 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -430 0 0 {name=MD2a_8 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -460 0 1 {name=l365 lab=md2a_7}
C {lab_pin.sym} 860 -430 0 0 {name=l366 lab=s2}
C {lab_pin.sym} 900 -400 0 1 {name=l367 lab=s2p}
C {lab_pin.sym} 900 -430 0 1 {name=l368 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -340 0 0 {name=MD2b_1 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -370 0 1 {name=l369 lab=s2p}
C {lab_pin.sym} 20 -340 0 0 {name=l370 lab=s2p}
C {lab_pin.sym} 60 -310 0 1 {name=l371 lab=md2b_1}
C {lab_pin.sym} 60 -340 0 1 {name=l372 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -340 0 0 {name=MD2b_2 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -370 0 1 {name=l373 lab=md2b_1}
C {lab_pin.sym} 140 -340 0 0 {name=l374 lab=s2p}
C {lab_pin.sym} 180 -310 0 1 {name=l375 lab=md2b_2}
C {lab_pin.sym} 180 -340 0 1 {name=l376 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -340 0 0 {name=MD2b_3 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -370 0 1 {name=l377 lab=md2b_2}
C {lab_pin.sym} 260 -340 0 0 {name=l378 lab=s2p}
C {lab_pin.sym} 300 -310 0 1 {name=l379 lab=md2b_3}
C {lab_pin.sym} 300 -340 0 1 {name=l380 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -340 0 0 {name=MD2b_4 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -370 0 1 {name=l381 lab=md2b_3}
C {lab_pin.sym} 380 -340 0 0 {name=l382 lab=s2p}
C {lab_pin.sym} 420 -310 0 1 {name=l383 lab=md2b_4}
C {lab_pin.sym} 420 -340 0 1 {name=l384 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -340 0 0 {name=MD2b_5 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -370 0 1 {name=l385 lab=md2b_4}
C {lab_pin.sym} 500 -340 0 0 {name=l386 lab=s2p}
C {lab_pin.sym} 540 -310 0 1 {name=l387 lab=md2b_5}
C {lab_pin.sym} 540 -340 0 1 {name=l388 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -340 0 0 {name=MD2b_6 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -370 0 1 {name=l389 lab=md2b_5}
C {lab_pin.sym} 620 -340 0 0 {name=l390 lab=s2p}
C {lab_pin.sym} 660 -310 0 1 {name=l391 lab=md2b_6}
C {lab_pin.sym} 660 -340 0 1 {name=l392 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -340 0 0 {name=MD2b_7 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -370 0 1 {name=l393 lab=md2b_6}
C {lab_pin.sym} 740 -340 0 0 {name=l394 lab=s2p}
C {lab_pin.sym} 780 -310 0 1 {name=l395 lab=md2b_7}
C {lab_pin.sym} 780 -340 0 1 {name=l396 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -340 0 0 {name=MD2b_8 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -370 0 1 {name=l397 lab=md2b_7}
C {lab_pin.sym} 860 -340 0 0 {name=l398 lab=s2p}
C {lab_pin.sym} 900 -310 0 1 {name=l399 lab=c}
C {lab_pin.sym} 900 -340 0 1 {name=l400 lab=vss}
T {TAIL SINK} 0 -200 0 0 0.3 0.3 {}
T {two W2/L8 in series, as in one of gm_dd's tails at four times the area; a single tail is common to both sides, so its mismatch sets no offset. No cascode: the diodes leave c near 0.25 V at ss, 1.08 V and 0 C, the sink's own headroom} 0 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -140 0 0 {name=M6a l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -170 0 1 {name=l401 lab=c}
C {lab_pin.sym} 20 -140 0 0 {name=l402 lab=nbias}
C {lab_pin.sym} 60 -110 0 1 {name=l403 lab=u1}
C {lab_pin.sym} 60 -140 0 1 {name=l404 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -140 0 0 {name=M6b l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -170 0 1 {name=l405 lab=u1}
C {lab_pin.sym} 140 -140 0 0 {name=l406 lab=nbias}
C {lab_pin.sym} 180 -110 0 1 {name=l407 lab=vss}
C {lab_pin.sym} 180 -140 0 1 {name=l408 lab=vss}
T {WIRE LOADS} 600 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 640 -120 0 0 {name=C1 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 640 -150 0 1 {name=l409 lab=d1}
C {lab_pin.sym} 640 -90 0 1 {name=l410 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 740 -120 0 0 {name=C2 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 740 -150 0 1 {name=l411 lab=d2}
C {lab_pin.sym} 740 -90 0 1 {name=l412 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 -120 0 0 {name=C3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 840 -150 0 1 {name=l413 lab=d3}
C {lab_pin.sym} 840 -90 0 1 {name=l414 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 940 -120 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 940 -150 0 1 {name=l415 lab=out}
C {lab_pin.sym} 940 -90 0 1 {name=l416 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 -120 0 0 {name=C5 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1040 -150 0 1 {name=l417 lab=c}
C {lab_pin.sym} 1040 -90 0 1 {name=l418 lab=vss}
