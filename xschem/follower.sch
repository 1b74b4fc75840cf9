v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FOLLOWER} 0 -140 0 0 0.3 0.3 {}
T {W32/L2 stays in weak inversion at 40 nA. Four times the W/L of a W16/L4 lowers VGS by 0.8 to 0.9 Vt at ss, which keeps the cascode 4 Vt over VDSsat at ss, 70 C with the raised ncas. The gate area, which sets the offset between env and env_ref and the gate current from vcm, stays at 64 um2. Its drain current runs through the diode Md of the slew boost.} 0 -110 0 0 0.2 0.2 {}
T {SINK} 900 -140 0 0 0.3 0.3 {}
T {eight cascoded unit sinks, 40 nA; ncas here is the followers' own filtered line} 900 -110 0 0 0.2 0.2 {}
T {WIRE LOAD} 1800 -140 0 0 0.3 0.3 {}
T {estimated routing} 1800 -110 0 0 0.2 0.2 {}
T {SLEW BOOST} 0 560 0 0 0.3 0.3 {}
T {Md copies the follower's current into Mm at half scale against one cascoded unit sink. While env sits above its settled level, Mf carries under a quarter of its 40 nA, k falls and Mp pulls env down. At rest k sits at vdd and Mp is off. A sampling capacitor reset to vdd then settles within 3 us at typ instead of the 20 us that the sinks alone need.} 0 590 0 0 0.2 0.2 {}
C {ipin.sym} -300 -500 0 0 {name=p1 lab=envc}
C {opin.sym} -260 -470 0 0 {name=p2 lab=env}
C {ipin.sym} -300 -440 0 0 {name=p3 lab=nbias}
C {ipin.sym} -300 -410 0 0 {name=p4 lab=ncas}
C {iopin.sym} -300 -380 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -350 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 0 0 0 {name=Mf l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -30 0 1 {name=l1 lab=d}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=envc}
C {lab_pin.sym} 60 30 0 1 {name=l3 lab=env}
C {lab_pin.sym} 60 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 0 0 0 {name=Mc1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l5 lab=env}
C {lab_pin.sym} 920 0 0 0 {name=l6 lab=ncas}
C {lab_pin.sym} 960 30 0 1 {name=l7 lab=t1}
C {lab_pin.sym} 960 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=Ms1 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l9 lab=t1}
C {lab_pin.sym} 1060 0 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 1100 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 0 0 0 {name=Mc2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -30 0 1 {name=l13 lab=env}
C {lab_pin.sym} 1200 0 0 0 {name=l14 lab=ncas}
C {lab_pin.sym} 1240 30 0 1 {name=l15 lab=t2}
C {lab_pin.sym} 1240 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 0 0 0 {name=Ms2 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 1 {name=l17 lab=t2}
C {lab_pin.sym} 1340 0 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 1380 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1380 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=Mc3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=env}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=ncas}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=t3}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 0 0 0 {name=Ms3 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -30 0 1 {name=l25 lab=t3}
C {lab_pin.sym} 1620 0 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 1660 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1660 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 160 0 0 {name=Mc4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 130 0 1 {name=l29 lab=env}
C {lab_pin.sym} 920 160 0 0 {name=l30 lab=ncas}
C {lab_pin.sym} 960 190 0 1 {name=l31 lab=t4}
C {lab_pin.sym} 960 160 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 160 0 0 {name=Ms4 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 130 0 1 {name=l33 lab=t4}
C {lab_pin.sym} 1060 160 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} 1100 190 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1100 160 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 160 0 0 {name=Mc5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 130 0 1 {name=l37 lab=env}
C {lab_pin.sym} 1200 160 0 0 {name=l38 lab=ncas}
C {lab_pin.sym} 1240 190 0 1 {name=l39 lab=t5}
C {lab_pin.sym} 1240 160 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 160 0 0 {name=Ms5 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 130 0 1 {name=l41 lab=t5}
C {lab_pin.sym} 1340 160 0 0 {name=l42 lab=nbias}
C {lab_pin.sym} 1380 190 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1380 160 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 160 0 0 {name=Mc6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 130 0 1 {name=l45 lab=env}
C {lab_pin.sym} 1480 160 0 0 {name=l46 lab=ncas}
C {lab_pin.sym} 1520 190 0 1 {name=l47 lab=t6}
C {lab_pin.sym} 1520 160 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 160 0 0 {name=Ms6 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 130 0 1 {name=l49 lab=t6}
C {lab_pin.sym} 1620 160 0 0 {name=l50 lab=nbias}
C {lab_pin.sym} 1660 190 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1660 160 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 320 0 0 {name=Mc7 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 290 0 1 {name=l53 lab=env}
C {lab_pin.sym} 920 320 0 0 {name=l54 lab=ncas}
C {lab_pin.sym} 960 350 0 1 {name=l55 lab=t7}
C {lab_pin.sym} 960 320 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 320 0 0 {name=Ms7 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 290 0 1 {name=l57 lab=t7}
C {lab_pin.sym} 1060 320 0 0 {name=l58 lab=nbias}
C {lab_pin.sym} 1100 350 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1100 320 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 320 0 0 {name=Mc8 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 290 0 1 {name=l61 lab=env}
C {lab_pin.sym} 1200 320 0 0 {name=l62 lab=ncas}
C {lab_pin.sym} 1240 350 0 1 {name=l63 lab=t8}
C {lab_pin.sym} 1240 320 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 320 0 0 {name=Ms8 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 290 0 1 {name=l65 lab=t8}
C {lab_pin.sym} 1340 320 0 0 {name=l66 lab=nbias}
C {lab_pin.sym} 1380 350 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1380 320 0 1 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1840 0 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l69 lab=env}
C {lab_pin.sym} 1840 30 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 700 0 0 {name=Md1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 670 0 1 {name=l1001 lab=vdd}
C {lab_pin.sym} 20 700 0 0 {name=l1002 lab=d}
C {lab_pin.sym} 60 730 0 1 {name=l1003 lab=d}
C {lab_pin.sym} 60 700 0 1 {name=l1004 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 700 0 0 {name=Md2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 670 0 1 {name=l1005 lab=vdd}
C {lab_pin.sym} 160 700 0 0 {name=l1006 lab=d}
C {lab_pin.sym} 200 730 0 1 {name=l1007 lab=d}
C {lab_pin.sym} 200 700 0 1 {name=l1008 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 700 0 0 {name=Mm l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 670 0 1 {name=l1009 lab=vdd}
C {lab_pin.sym} 300 700 0 0 {name=l1010 lab=d}
C {lab_pin.sym} 340 730 0 1 {name=l1011 lab=k}
C {lab_pin.sym} 340 700 0 1 {name=l1012 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 700 0 0 {name=Mkc l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 670 0 1 {name=l1013 lab=k}
C {lab_pin.sym} 440 700 0 0 {name=l1014 lab=ncas}
C {lab_pin.sym} 480 730 0 1 {name=l1015 lab=tk}
C {lab_pin.sym} 480 700 0 1 {name=l1016 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=Mks l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l1017 lab=tk}
C {lab_pin.sym} 580 700 0 0 {name=l1018 lab=nbias}
C {lab_pin.sym} 620 730 0 1 {name=l1019 lab=vss}
C {lab_pin.sym} 620 700 0 1 {name=l1020 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 700 0 0 {name=Mp l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 670 0 1 {name=l1021 lab=env}
C {lab_pin.sym} 720 700 0 0 {name=l1022 lab=k}
C {lab_pin.sym} 760 730 0 1 {name=l1023 lab=vss}
C {lab_pin.sym} 760 700 0 1 {name=l1024 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1980 0 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1980 -30 0 1 {name=l1025 lab=d}
C {lab_pin.sym} 1980 30 0 1 {name=l1026 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2120 0 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l1027 lab=k}
C {lab_pin.sym} 2120 30 0 1 {name=l1028 lab=vss}
