v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HEADER} 0 -140 0 0 0.3 0.3 {}
T {10 um wide for a drop under 5 mV at 400 nA, 1 um long for under 1 nA off leakage at fast_hot} 0 -110 0 0 0.2 0.2 {}
T {REFERENCE} 900 -140 0 0 0.3 0.3 {}
T {two unit sinks take the 10 nA reference, so each unit mirrors 5 nA} 900 -110 0 0 0.2 0.2 {}
T {POWER-DOWN SWITCHES} 1800 -140 0 0 0.3 0.3 {}
T {minimum NMOS: the 0.13 um device leaks least when off, and its gate tunnels only pA when on} 1800 -110 0 0 0.2 0.2 {}
T {CASCODE LINE} 2700 -140 0 0 0.3 0.3 {}
T {two-unit replica run near the unit current puts the sink drains at about nbias} 2700 -110 0 0 0.2 0.2 {}
T {PMOS LINES} 0 560 0 0 0.3 0.3 {}
T {one cascoded unit sink feeds stacked PMOS unit diodes} 0 590 0 0 0.2 0.2 {}
T {BOOST} 900 560 0 0 0.3 0.3 {}
T {three extra units on each line while boost is high} 900 590 0 0 0.2 0.2 {}
T {WIRE LOADS} 1800 560 0 0 0.3 0.3 {}
T {estimated routing} 1800 590 0 0 0.2 0.2 {}
C {ipin.sym} -300 -500 0 0 {name=p1 lab=iref}
C {iopin.sym} -300 -470 0 0 {name=p2 lab=vdda}
C {opin.sym} -260 -440 0 0 {name=p3 lab=nbias}
C {opin.sym} -260 -410 0 0 {name=p4 lab=ncas}
C {opin.sym} -260 -380 0 0 {name=p5 lab=pbias}
C {opin.sym} -260 -350 0 0 {name=p6 lab=pcas}
C {ipin.sym} -300 -320 0 0 {name=p7 lab=pd_b}
C {ipin.sym} -300 -290 0 0 {name=p8 lab=pd}
C {ipin.sym} -300 -260 0 0 {name=p9 lab=boost}
C {ipin.sym} -300 -230 0 0 {name=p10 lab=boost_b}
C {iopin.sym} -300 -200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 -170 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 0 0 0 {name=Mhdr l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 60 30 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 60 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 0 0 0 {name=Min1 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l5 lab=iref}
C {lab_pin.sym} 920 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 960 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 960 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=Min2 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l9 lab=iref}
C {lab_pin.sym} 1060 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 1100 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 0 0 0 {name=Mpass l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -30 0 1 {name=l13 lab=nbias}
C {lab_pin.sym} 1200 0 0 0 {name=l14 lab=pd_b}
C {lab_pin.sym} 1240 30 0 1 {name=l15 lab=iref}
C {lab_pin.sym} 1240 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 0 0 0 {name=Mdiv1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -30 0 1 {name=l17 lab=iref}
C {lab_pin.sym} 1820 0 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 1860 30 0 1 {name=l19 lab=dv}
C {lab_pin.sym} 1860 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 0 0 0 {name=Mdiv2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l21 lab=dv}
C {lab_pin.sym} 1960 0 0 0 {name=l22 lab=pd}
C {lab_pin.sym} 2000 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2000 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 0 0 0 {name=Mnd1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 -30 0 1 {name=l25 lab=nbias}
C {lab_pin.sym} 2100 0 0 0 {name=l26 lab=pd}
C {lab_pin.sym} 2140 30 0 1 {name=l27 lab=nv}
C {lab_pin.sym} 2140 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 0 0 0 {name=Mnd2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 -30 0 1 {name=l29 lab=nv}
C {lab_pin.sym} 2240 0 0 0 {name=l30 lab=pd}
C {lab_pin.sym} 2280 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2280 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 0 0 0 {name=Mqn l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 -30 0 1 {name=l33 lab=pr}
C {lab_pin.sym} 2720 0 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} 2760 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 2760 0 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 0 0 0 {name=Mqp l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 2860 0 0 0 {name=l38 lab=pr}
C {lab_pin.sym} 2900 30 0 1 {name=l39 lab=pr}
C {lab_pin.sym} 2900 0 0 1 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=Mqu l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 2380 0 0 0 {name=l42 lab=pd_b}
C {lab_pin.sym} 2420 30 0 1 {name=l43 lab=pr}
C {lab_pin.sym} 2420 0 0 1 {name=l44 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 0 0 0 {name=Mrs l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3040 -30 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 3000 0 0 0 {name=l46 lab=pr}
C {lab_pin.sym} 3040 30 0 1 {name=l47 lab=ncas}
C {lab_pin.sym} 3040 0 0 1 {name=l48 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 0 0 0 {name=Mcd1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 -30 0 1 {name=l49 lab=ncas}
C {lab_pin.sym} 3140 0 0 0 {name=l50 lab=ncas}
C {lab_pin.sym} 3180 30 0 1 {name=l51 lab=ry}
C {lab_pin.sym} 3180 0 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 0 0 0 {name=Mcd2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 1 {name=l53 lab=ncas}
C {lab_pin.sym} 3280 0 0 0 {name=l54 lab=ncas}
C {lab_pin.sym} 3320 30 0 1 {name=l55 lab=ry}
C {lab_pin.sym} 3320 0 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 0 0 0 {name=Msd1 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3460 -30 0 1 {name=l57 lab=ry}
C {lab_pin.sym} 3420 0 0 0 {name=l58 lab=ry}
C {lab_pin.sym} 3460 30 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 3460 0 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 160 0 0 {name=Msd2 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 130 0 1 {name=l61 lab=ry}
C {lab_pin.sym} 2720 160 0 0 {name=l62 lab=ry}
C {lab_pin.sym} 2760 190 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2760 160 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 0 0 0 {name=Mcp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 -30 0 1 {name=l65 lab=ncas}
C {lab_pin.sym} 2520 0 0 0 {name=l66 lab=pd}
C {lab_pin.sym} 2560 30 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2560 0 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 700 0 0 {name=Mpn l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 670 0 1 {name=l69 lab=pt}
C {lab_pin.sym} 20 700 0 0 {name=l70 lab=nbias}
C {lab_pin.sym} 60 730 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 60 700 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 700 0 0 {name=Mpnc l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 670 0 1 {name=l73 lab=pcas}
C {lab_pin.sym} 160 700 0 0 {name=l74 lab=ncas}
C {lab_pin.sym} 200 730 0 1 {name=l75 lab=pt}
C {lab_pin.sym} 200 700 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 700 0 0 {name=Mpc l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 670 0 1 {name=l77 lab=pbias}
C {lab_pin.sym} 300 700 0 0 {name=l78 lab=pcas}
C {lab_pin.sym} 340 730 0 1 {name=l79 lab=pcas}
C {lab_pin.sym} 340 700 0 1 {name=l80 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 700 0 0 {name=Mps l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 670 0 1 {name=l81 lab=vdda}
C {lab_pin.sym} 440 700 0 0 {name=l82 lab=pbias}
C {lab_pin.sym} 480 730 0 1 {name=l83 lab=pbias}
C {lab_pin.sym} 480 700 0 1 {name=l84 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 160 0 0 {name=Mpu1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 130 0 1 {name=l85 lab=vdda}
C {lab_pin.sym} 1820 160 0 0 {name=l86 lab=pd_b}
C {lab_pin.sym} 1860 190 0 1 {name=l87 lab=pbias}
C {lab_pin.sym} 1860 160 0 1 {name=l88 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 160 0 0 {name=Mpu2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 130 0 1 {name=l89 lab=vdda}
C {lab_pin.sym} 1960 160 0 0 {name=l90 lab=pd_b}
C {lab_pin.sym} 2000 190 0 1 {name=l91 lab=pcas}
C {lab_pin.sym} 2000 160 0 1 {name=l92 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 700 0 0 {name=Mbq1 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 670 0 1 {name=l93 lab=pr}
C {lab_pin.sym} 920 700 0 0 {name=l94 lab=nbias}
C {lab_pin.sym} 960 730 0 1 {name=l95 lab=bq}
C {lab_pin.sym} 960 700 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 700 0 0 {name=Mbq2 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 670 0 1 {name=l97 lab=pr}
C {lab_pin.sym} 1060 700 0 0 {name=l98 lab=nbias}
C {lab_pin.sym} 1100 730 0 1 {name=l99 lab=bq}
C {lab_pin.sym} 1100 700 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 700 0 0 {name=Mbq3 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 670 0 1 {name=l101 lab=pr}
C {lab_pin.sym} 1200 700 0 0 {name=l102 lab=nbias}
C {lab_pin.sym} 1240 730 0 1 {name=l103 lab=bq}
C {lab_pin.sym} 1240 700 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 700 0 0 {name=Mbqs l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 670 0 1 {name=l105 lab=bq}
C {lab_pin.sym} 1340 700 0 0 {name=l106 lab=boost}
C {lab_pin.sym} 1380 730 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1380 700 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 700 0 0 {name=Mbn1 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l109 lab=pcas}
C {lab_pin.sym} 1480 700 0 0 {name=l110 lab=nbias}
C {lab_pin.sym} 1520 730 0 1 {name=l111 lab=bn}
C {lab_pin.sym} 1520 700 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 700 0 0 {name=Mbn2 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 670 0 1 {name=l113 lab=pcas}
C {lab_pin.sym} 1620 700 0 0 {name=l114 lab=nbias}
C {lab_pin.sym} 1660 730 0 1 {name=l115 lab=bn}
C {lab_pin.sym} 1660 700 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 860 0 0 {name=Mbn3 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 830 0 1 {name=l117 lab=pcas}
C {lab_pin.sym} 920 860 0 0 {name=l118 lab=nbias}
C {lab_pin.sym} 960 890 0 1 {name=l119 lab=bn}
C {lab_pin.sym} 960 860 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 860 0 0 {name=Mbns l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 830 0 1 {name=l121 lab=bn}
C {lab_pin.sym} 1060 860 0 0 {name=l122 lab=boost}
C {lab_pin.sym} 1100 890 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1100 860 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 860 0 0 {name=Mbr1 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 830 0 1 {name=l125 lab=vdda}
C {lab_pin.sym} 1200 860 0 0 {name=l126 lab=pr}
C {lab_pin.sym} 1240 890 0 1 {name=l127 lab=br}
C {lab_pin.sym} 1240 860 0 1 {name=l128 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 860 0 0 {name=Mbr2 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 830 0 1 {name=l129 lab=vdda}
C {lab_pin.sym} 1340 860 0 0 {name=l130 lab=pr}
C {lab_pin.sym} 1380 890 0 1 {name=l131 lab=br}
C {lab_pin.sym} 1380 860 0 1 {name=l132 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 860 0 0 {name=Mbr3 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 830 0 1 {name=l133 lab=vdda}
C {lab_pin.sym} 1480 860 0 0 {name=l134 lab=pr}
C {lab_pin.sym} 1520 890 0 1 {name=l135 lab=br}
C {lab_pin.sym} 1520 860 0 1 {name=l136 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 860 0 0 {name=Mbrs l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 830 0 1 {name=l137 lab=br}
C {lab_pin.sym} 1620 860 0 0 {name=l138 lab=boost_b}
C {lab_pin.sym} 1660 890 0 1 {name=l139 lab=ncas}
C {lab_pin.sym} 1660 860 0 1 {name=l140 lab=vdda}
C {sg13g2_pr/cap_cpara.sym} 1840 700 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1840 670 0 1 {name=l141 lab=nbias}
C {lab_pin.sym} 1840 730 0 1 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1980 700 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1980 670 0 1 {name=l143 lab=ncas}
C {lab_pin.sym} 1980 730 0 1 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2120 700 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2120 670 0 1 {name=l145 lab=pbias}
C {lab_pin.sym} 2120 730 0 1 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2260 700 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2260 670 0 1 {name=l147 lab=pcas}
C {lab_pin.sym} 2260 730 0 1 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 700 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2400 670 0 1 {name=l149 lab=iref}
C {lab_pin.sym} 2400 730 0 1 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2540 700 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2540 670 0 1 {name=l151 lab=ry}
C {lab_pin.sym} 2540 730 0 1 {name=l152 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1840 860 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1840 830 0 1 {name=l153 lab=pr}
C {lab_pin.sym} 1840 890 0 1 {name=l154 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1980 860 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1980 830 0 1 {name=l155 lab=vdda}
C {lab_pin.sym} 1980 890 0 1 {name=l156 lab=vss}
