v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HEADER} 0 -140 0 0 0.3 0.3 {}
T {10 um wide for a drop under 5 mV at 400 nA, 1 um long for under 1 nA off leakage at fast_hot} 0 -110 0 0 0.2 0.2 {}
T {STEERING} 900 -140 0 0 0.3 0.3 {}
T {pass and divert are transmission gates on both pd and pd_b, so each conducts as soon as either control says so and iref is always taken by one of them; minimum length leaks least when off} 900 -110 0 0 0.2 0.2 {}
T {REFERENCE} 1800 -140 0 0 0.3 0.3 {}
T {two cascoded tail units take iref, so each sink sees the VDS of every output sink; each sink is built as the cells' tail sink (two W2/L8 in series), whose area sets the spread of every cell's current and of f0 over mismatch} 1800 -110 0 0 0.2 0.2 {}
T {LEVEL SHIFT} 0 560 0 0 0.3 0.3 {}
T {follower and PMOS diode hold a 0.35 to 0.7 V above nbias, which keeps the reference cascode saturated at ff and 70 C, where nbias is under 60 mV; Ca sets the dominant pole of the loop} 0 590 0 0 0.2 0.2 {}
T {PMOS LINES} 900 560 0 0 0.3 0.3 {}
T {one tail unit feeds stacked PMOS unit diodes; Mst pulls pcas down and lifts ncas only while ncas sits below nbias, which happens at start-up alone} 900 590 0 0 0.2 0.2 {}
T {CASCODE LINE} 1800 560 0 0 0.3 0.3 {}
T {six PMOS units into a narrow 20 um long diode leave every sink 4.3 Vt or more over VDSsat at ss, 1.08 V, 0 C, since that diode's VGS exceeds the unit cascode's by a near-constant multiple of Vt} 1800 590 0 0 0.2 0.2 {}
T {POWER-DOWN} 0 1260 0 0 0.3 0.3 {}
T {lines and vdda to their rails while pd is high, so that no node behind the header floats} 0 1290 0 0 0.2 0.2 {}
T {BOOST} 900 1260 0 0 0.3 0.3 {}
T {three extra units on the PMOS diodes and on ncas while boost is high} 900 1290 0 0 0.2 0.2 {}
T {WIRE LOADS} 1800 1260 0 0 0.3 0.3 {}
T {estimated routing} 1800 1290 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 940 0 0 0 {name=Mpassn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l5 lab=a}
C {lab_pin.sym} 920 0 0 0 {name=l6 lab=pd_b}
C {lab_pin.sym} 960 30 0 1 {name=l7 lab=iref}
C {lab_pin.sym} 960 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=Mpassp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l9 lab=iref}
C {lab_pin.sym} 1060 0 0 0 {name=l10 lab=pd}
C {lab_pin.sym} 1100 30 0 1 {name=l11 lab=a}
C {lab_pin.sym} 1100 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 0 0 0 {name=Mdivn1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -30 0 1 {name=l13 lab=iref}
C {lab_pin.sym} 1200 0 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 1240 30 0 1 {name=l15 lab=dv1}
C {lab_pin.sym} 1240 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 0 0 0 {name=Mdivn2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 1 {name=l17 lab=dv1}
C {lab_pin.sym} 1340 0 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 1380 30 0 1 {name=l19 lab=dv2}
C {lab_pin.sym} 1380 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=Mdivn3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=dv2}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=pd}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 0 0 0 {name=Mdivp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -30 0 1 {name=l25 lab=iref}
C {lab_pin.sym} 1620 0 0 0 {name=l26 lab=pd_b}
C {lab_pin.sym} 1660 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1660 0 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 0 0 0 {name=Mrc1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -30 0 1 {name=l29 lab=a}
C {lab_pin.sym} 1820 0 0 0 {name=l30 lab=ncas}
C {lab_pin.sym} 1860 30 0 1 {name=l31 lab=r1}
C {lab_pin.sym} 1860 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 0 0 0 {name=Mrs1a l=8u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=lrs1a1 lab=r1}
C {lab_pin.sym} 1960 0 0 0 {name=lrs1a2 lab=nbias}
C {lab_pin.sym} 2000 30 0 1 {name=lrs1a3 lab=r1m}
C {lab_pin.sym} 2000 0 0 1 {name=lrs1a4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 0 0 0 {name=Mrs1b l=8u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 -30 0 1 {name=lrs1b1 lab=r1m}
C {lab_pin.sym} 2020 0 0 0 {name=lrs1b2 lab=nbias}
C {lab_pin.sym} 2060 30 0 1 {name=lrs1b3 lab=vss}
C {lab_pin.sym} 2060 0 0 1 {name=lrs1b4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 0 0 0 {name=Mrc2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 -30 0 1 {name=l37 lab=a}
C {lab_pin.sym} 2100 0 0 0 {name=l38 lab=ncas}
C {lab_pin.sym} 2140 30 0 1 {name=l39 lab=r2}
C {lab_pin.sym} 2140 0 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 0 0 0 {name=Mrs2a l=8u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 -30 0 1 {name=lrs2a1 lab=r2}
C {lab_pin.sym} 2240 0 0 0 {name=lrs2a2 lab=nbias}
C {lab_pin.sym} 2280 30 0 1 {name=lrs2a3 lab=r2m}
C {lab_pin.sym} 2280 0 0 1 {name=lrs2a4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 0 0 0 {name=Mrs2b l=8u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 -30 0 1 {name=lrs2b1 lab=r2m}
C {lab_pin.sym} 2300 0 0 0 {name=lrs2b2 lab=nbias}
C {lab_pin.sym} 2340 30 0 1 {name=lrs2b3 lab=vss}
C {lab_pin.sym} 2340 0 0 1 {name=lrs2b4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=Ca model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l45 lab=a}
C {lab_pin.sym} 2400 30 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 700 0 0 {name=Mf l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 670 0 1 {name=l47 lab=vdda}
C {lab_pin.sym} 20 700 0 0 {name=l48 lab=a}
C {lab_pin.sym} 60 730 0 1 {name=l49 lab=f}
C {lab_pin.sym} 60 700 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 700 0 0 {name=Mls l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 670 0 1 {name=l51 lab=f}
C {lab_pin.sym} 160 700 0 0 {name=l52 lab=nbias}
C {lab_pin.sym} 200 730 0 1 {name=l53 lab=nbias}
C {lab_pin.sym} 200 700 0 1 {name=l54 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 700 0 0 {name=Mnd l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 670 0 1 {name=l55 lab=nbias}
C {lab_pin.sym} 300 700 0 0 {name=l56 lab=nbias}
C {lab_pin.sym} 340 730 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 340 700 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 700 0 0 {name=Mpnc l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 670 0 1 {name=l59 lab=pcas}
C {lab_pin.sym} 920 700 0 0 {name=l60 lab=ncas}
C {lab_pin.sym} 960 730 0 1 {name=l61 lab=pt}
C {lab_pin.sym} 960 700 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 700 0 0 {name=Mpn l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 670 0 1 {name=l63 lab=pt}
C {lab_pin.sym} 1060 700 0 0 {name=l64 lab=nbias}
C {lab_pin.sym} 1100 730 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1100 700 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 700 0 0 {name=Mst l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 670 0 1 {name=l67 lab=pcas}
C {lab_pin.sym} 1200 700 0 0 {name=l68 lab=nbias}
C {lab_pin.sym} 1240 730 0 1 {name=l69 lab=ncas}
C {lab_pin.sym} 1240 700 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 700 0 0 {name=Mpc l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 670 0 1 {name=l71 lab=pbias}
C {lab_pin.sym} 1340 700 0 0 {name=l72 lab=pcas}
C {lab_pin.sym} 1380 730 0 1 {name=l73 lab=pcas}
C {lab_pin.sym} 1380 700 0 1 {name=l74 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 700 0 0 {name=Mps l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l75 lab=vdda}
C {lab_pin.sym} 1480 700 0 0 {name=l76 lab=pbias}
C {lab_pin.sym} 1520 730 0 1 {name=l77 lab=pbias}
C {lab_pin.sym} 1520 700 0 1 {name=l78 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 700 0 0 {name=Mq1 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 670 0 1 {name=l79 lab=vdda}
C {lab_pin.sym} 1820 700 0 0 {name=l80 lab=pbias}
C {lab_pin.sym} 1860 730 0 1 {name=l81 lab=ncas}
C {lab_pin.sym} 1860 700 0 1 {name=l82 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 700 0 0 {name=Mq2 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 670 0 1 {name=l83 lab=vdda}
C {lab_pin.sym} 1960 700 0 0 {name=l84 lab=pbias}
C {lab_pin.sym} 2000 730 0 1 {name=l85 lab=ncas}
C {lab_pin.sym} 2000 700 0 1 {name=l86 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 700 0 0 {name=Mq3 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 670 0 1 {name=l87 lab=vdda}
C {lab_pin.sym} 2100 700 0 0 {name=l88 lab=pbias}
C {lab_pin.sym} 2140 730 0 1 {name=l89 lab=ncas}
C {lab_pin.sym} 2140 700 0 1 {name=l90 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 700 0 0 {name=Mq4 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 670 0 1 {name=l91 lab=vdda}
C {lab_pin.sym} 2240 700 0 0 {name=l92 lab=pbias}
C {lab_pin.sym} 2280 730 0 1 {name=l93 lab=ncas}
C {lab_pin.sym} 2280 700 0 1 {name=l94 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 860 0 0 {name=Mq5 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 830 0 1 {name=l173 lab=vdda}
C {lab_pin.sym} 1820 860 0 0 {name=l174 lab=pbias}
C {lab_pin.sym} 1860 890 0 1 {name=l175 lab=ncas}
C {lab_pin.sym} 1860 860 0 1 {name=l176 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 860 0 0 {name=Mq6 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 830 0 1 {name=l177 lab=vdda}
C {lab_pin.sym} 1960 860 0 0 {name=l178 lab=pbias}
C {lab_pin.sym} 2000 890 0 1 {name=l179 lab=ncas}
C {lab_pin.sym} 2000 860 0 1 {name=l180 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 700 0 0 {name=Mt1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 670 0 1 {name=l95 lab=ncas}
C {lab_pin.sym} 2380 700 0 0 {name=l96 lab=ncas}
C {lab_pin.sym} 2420 730 0 1 {name=l97 lab=tq}
C {lab_pin.sym} 2420 700 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 700 0 0 {name=Mt2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 670 0 1 {name=l99 lab=tq}
C {lab_pin.sym} 2520 700 0 0 {name=l100 lab=ncas}
C {lab_pin.sym} 2560 730 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 2560 700 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1400 0 0 {name=Mnd1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 1370 0 1 {name=l103 lab=nbias}
C {lab_pin.sym} 20 1400 0 0 {name=l104 lab=pd}
C {lab_pin.sym} 60 1430 0 1 {name=l105 lab=nv}
C {lab_pin.sym} 60 1400 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1400 0 0 {name=Mnd2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 1370 0 1 {name=l107 lab=nv}
C {lab_pin.sym} 160 1400 0 0 {name=l108 lab=pd}
C {lab_pin.sym} 200 1430 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 200 1400 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1400 0 0 {name=Mcp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1370 0 1 {name=l111 lab=ncas}
C {lab_pin.sym} 300 1400 0 0 {name=l112 lab=pd}
C {lab_pin.sym} 340 1430 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 340 1400 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1400 0 0 {name=Mpu1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1370 0 1 {name=l115 lab=vdda}
C {lab_pin.sym} 440 1400 0 0 {name=l116 lab=pd_b}
C {lab_pin.sym} 480 1430 0 1 {name=l117 lab=pbias}
C {lab_pin.sym} 480 1400 0 1 {name=l118 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=Mpu2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l119 lab=vdda}
C {lab_pin.sym} 580 1400 0 0 {name=l120 lab=pd_b}
C {lab_pin.sym} 620 1430 0 1 {name=l121 lab=pcas}
C {lab_pin.sym} 620 1400 0 1 {name=l122 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1400 0 0 {name=Mbn1 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1370 0 1 {name=l123 lab=pcas}
C {lab_pin.sym} 920 1400 0 0 {name=l124 lab=nbias}
C {lab_pin.sym} 960 1430 0 1 {name=l125 lab=bn}
C {lab_pin.sym} 960 1400 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1400 0 0 {name=Mbn2 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1370 0 1 {name=l127 lab=pcas}
C {lab_pin.sym} 1060 1400 0 0 {name=l128 lab=nbias}
C {lab_pin.sym} 1100 1430 0 1 {name=l129 lab=bn}
C {lab_pin.sym} 1100 1400 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1400 0 0 {name=Mbn3 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 1370 0 1 {name=l131 lab=pcas}
C {lab_pin.sym} 1200 1400 0 0 {name=l132 lab=nbias}
C {lab_pin.sym} 1240 1430 0 1 {name=l133 lab=bn}
C {lab_pin.sym} 1240 1400 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1400 0 0 {name=Mbns l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1370 0 1 {name=l135 lab=bn}
C {lab_pin.sym} 1340 1400 0 0 {name=l136 lab=boost}
C {lab_pin.sym} 1380 1430 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1380 1400 0 1 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1400 0 0 {name=Mbr1 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l139 lab=vdda}
C {lab_pin.sym} 1480 1400 0 0 {name=l140 lab=pbias}
C {lab_pin.sym} 1520 1430 0 1 {name=l141 lab=br}
C {lab_pin.sym} 1520 1400 0 1 {name=l142 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 1400 0 0 {name=Mbr2 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 1370 0 1 {name=l143 lab=vdda}
C {lab_pin.sym} 1620 1400 0 0 {name=l144 lab=pbias}
C {lab_pin.sym} 1660 1430 0 1 {name=l145 lab=br}
C {lab_pin.sym} 1660 1400 0 1 {name=l146 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1560 0 0 {name=Mbr3 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1530 0 1 {name=l147 lab=vdda}
C {lab_pin.sym} 920 1560 0 0 {name=l148 lab=pbias}
C {lab_pin.sym} 960 1590 0 1 {name=l149 lab=br}
C {lab_pin.sym} 960 1560 0 1 {name=l150 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1560 0 0 {name=Mbrs l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1530 0 1 {name=l151 lab=br}
C {lab_pin.sym} 1060 1560 0 0 {name=l152 lab=boost_b}
C {lab_pin.sym} 1100 1590 0 1 {name=l153 lab=ncas}
C {lab_pin.sym} 1100 1560 0 1 {name=l154 lab=vdda}
C {sg13g2_pr/cap_cpara.sym} 1840 1400 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1840 1370 0 1 {name=l155 lab=nbias}
C {lab_pin.sym} 1840 1430 0 1 {name=l156 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1980 1400 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1980 1370 0 1 {name=l157 lab=ncas}
C {lab_pin.sym} 1980 1430 0 1 {name=l158 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2120 1400 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 1 {name=l159 lab=pbias}
C {lab_pin.sym} 2120 1430 0 1 {name=l160 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2260 1400 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2260 1370 0 1 {name=l161 lab=pcas}
C {lab_pin.sym} 2260 1430 0 1 {name=l162 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 1400 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 1370 0 1 {name=l163 lab=iref}
C {lab_pin.sym} 2400 1430 0 1 {name=l164 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2540 1400 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2540 1370 0 1 {name=l165 lab=f}
C {lab_pin.sym} 2540 1430 0 1 {name=l166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1840 1560 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1840 1530 0 1 {name=l167 lab=tq}
C {lab_pin.sym} 1840 1590 0 1 {name=l168 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1980 1560 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1980 1530 0 1 {name=l169 lab=a}
C {lab_pin.sym} 1980 1590 0 1 {name=l170 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2120 1560 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 1 {name=l171 lab=vdda}
C {lab_pin.sym} 2120 1590 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=Mdis l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=ldisa lab=vdda}
C {lab_pin.sym} 180 1400 0 0 {name=ldisb lab=pd}
C {lab_pin.sym} 220 1430 0 1 {name=ldisc lab=vss}
C {lab_pin.sym} 220 1400 0 1 {name=ldisd lab=vss}
