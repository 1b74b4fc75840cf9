v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=x}
C {opin.sym} -260 -470 0 0 {name=p2 lab=vs}
C {opin.sym} -260 -440 0 0 {name=p3 lab=envc}
C {ipin.sym} -300 -410 0 0 {name=p4 lab=vcm}
C {ipin.sym} -300 -380 0 0 {name=p5 lab=pd_b}
C {ipin.sym} -300 -350 0 0 {name=p6 lab=pd}
C {ipin.sym} -300 -320 0 0 {name=p7 lab=nbias}
C {ipin.sym} -300 -290 0 0 {name=p8 lab=ncas}
C {ipin.sym} -300 -260 0 0 {name=p9 lab=pbias}
C {ipin.sym} -300 -230 0 0 {name=p10 lab=pcas}
C {iopin.sym} -300 -200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 -170 0 0 {name=p12 lab=vss}
T {AMPLIFIER} 0 -360 0 0 0.3 0.3 {}
T {The small W2/L1 pair keeps x light. Two 5 nA tail units double the slew of g, which sets how far x strays while g crosses the dead band. The NMOS mirror MA9/MA10 is L8, so its diode stays saturated at fast_hot; at L2 it copied high and left x 32 mV under vcm.} 0 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -250 0 0 {name=MA1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -280 0 1 {name=l1 lab=a1}
C {lab_pin.sym} 20 -250 0 0 {name=l2 lab=x}
C {lab_pin.sym} 60 -220 0 1 {name=l3 lab=at}
C {lab_pin.sym} 60 -250 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -250 0 0 {name=MA2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l5 lab=a2}
C {lab_pin.sym} 180 -250 0 0 {name=l6 lab=vcm}
C {lab_pin.sym} 220 -220 0 1 {name=l7 lab=at}
C {lab_pin.sym} 220 -250 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -250 0 0 {name=MA3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -280 0 1 {name=l9 lab=at}
C {lab_pin.sym} 340 -250 0 0 {name=l10 lab=ncas}
C {lab_pin.sym} 380 -220 0 1 {name=l11 lab=tc}
C {lab_pin.sym} 380 -250 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -250 0 0 {name=MA4 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -280 0 1 {name=l13 lab=tc}
C {lab_pin.sym} 500 -250 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 540 -220 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 540 -250 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -250 0 0 {name=MA5 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -280 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 660 -250 0 0 {name=l18 lab=a1}
C {lab_pin.sym} 700 -220 0 1 {name=l19 lab=a1}
C {lab_pin.sym} 700 -250 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -250 0 0 {name=MA6 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -280 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 820 -250 0 0 {name=l22 lab=a2}
C {lab_pin.sym} 860 -220 0 1 {name=l23 lab=a2}
C {lab_pin.sym} 860 -250 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -250 0 0 {name=MA7 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 980 -250 0 0 {name=l26 lab=a2}
C {lab_pin.sym} 1020 -220 0 1 {name=l27 lab=g}
C {lab_pin.sym} 1020 -250 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -250 0 0 {name=MA8 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -280 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1140 -250 0 0 {name=l30 lab=a1}
C {lab_pin.sym} 1180 -220 0 1 {name=l31 lab=m1}
C {lab_pin.sym} 1180 -250 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -110 0 0 {name=MA9 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -140 0 1 {name=l33 lab=m1}
C {lab_pin.sym} 20 -110 0 0 {name=l34 lab=m1}
C {lab_pin.sym} 60 -80 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 60 -110 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -110 0 0 {name=MA10 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -140 0 1 {name=l37 lab=g}
C {lab_pin.sym} 180 -110 0 0 {name=l38 lab=m1}
C {lab_pin.sym} 220 -80 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 220 -110 0 1 {name=l40 lab=vss}
T {COMPENSATION} 0 60 0 0 0.3 0.3 {}
T {CG returns to q, a diode fed with a 1/8 copy of a2, instead of to vss. The diode's 1/gm (near 80 Mohm) in series with CG puts a zero under the crossover, and q moves against x, which adds to it. Without the zero the loop has two poles that cross below unity gain for currents from about 1 pA to 0.5 nA (phase margin 20 to 38 degrees). CG2 to vss holds the margin at full scale.} 0 85 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 40 170 0 0 {name=CG model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 40 140 0 1 {name=l41 lab=g}
C {lab_pin.sym} 40 200 0 1 {name=l42 lab=q}
T {STEERING} 0 340 0 0 0.3 0.3 {}
T {W0.3/L8 keeps a dead band at fast_hot (overlap near 3 pA) and still carries 6 nA at slow_cold. A minimum-length MN leaked less at fast_hot but cost 6 dB of tracking at FS/128 at typ in the channel.} 0 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 450 0 0 {name=MN l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 420 0 1 {name=l43 lab=dp}
C {lab_pin.sym} 20 450 0 0 {name=l44 lab=g}
C {lab_pin.sym} 60 480 0 1 {name=l45 lab=x}
C {lab_pin.sym} 60 450 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 450 0 0 {name=MP l=8u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=l47 lab=x}
C {lab_pin.sym} 180 450 0 0 {name=l48 lab=g}
C {lab_pin.sym} 220 480 0 1 {name=l49 lab=dn}
C {lab_pin.sym} 220 450 0 1 {name=l50 lab=vdd}
T {NEGATIVE HALF} 0 620 0 0 0.3 0.3 {}
T {W0.5/L10 units for a low leakage floor. Two units copy to envc and two to the servo, which sees each half wave in full. At half weight the servo needed twice the steering current to carry Gr's gate current away from vs, and left -0.22 mV of offset at fast_hot.} 0 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 730 0 0 {name=MPD1a l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 700 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 730 0 0 {name=l52 lab=dp}
C {lab_pin.sym} 60 760 0 1 {name=l53 lab=dp}
C {lab_pin.sym} 60 730 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 730 0 0 {name=MPD1b l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 700 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 180 730 0 0 {name=l56 lab=dp}
C {lab_pin.sym} 220 760 0 1 {name=l57 lab=dp}
C {lab_pin.sym} 220 730 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 730 0 0 {name=MPE1a l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 700 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 340 730 0 0 {name=l60 lab=dp}
C {lab_pin.sym} 380 760 0 1 {name=l61 lab=envc}
C {lab_pin.sym} 380 730 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 730 0 0 {name=MPE1b l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 700 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 500 730 0 0 {name=l64 lab=dp}
C {lab_pin.sym} 540 760 0 1 {name=l65 lab=envc}
C {lab_pin.sym} 540 730 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 730 0 0 {name=MPS1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 700 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 660 730 0 0 {name=l68 lab=dp}
C {lab_pin.sym} 700 760 0 1 {name=l69 lab=sn}
C {lab_pin.sym} 700 730 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 730 0 0 {name=MND2 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 700 0 1 {name=l71 lab=sn}
C {lab_pin.sym} 820 730 0 0 {name=l72 lab=sn}
C {lab_pin.sym} 860 760 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 860 730 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 730 0 0 {name=MNS l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 700 0 1 {name=l75 lab=nsc}
C {lab_pin.sym} 980 730 0 0 {name=l76 lab=sn}
C {lab_pin.sym} 1020 760 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1020 730 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 730 0 0 {name=MNSC l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 700 0 1 {name=l79 lab=vs}
C {lab_pin.sym} 1140 730 0 0 {name=l80 lab=ncas}
C {lab_pin.sym} 1180 760 0 1 {name=l81 lab=nsc}
C {lab_pin.sym} 1180 730 0 1 {name=l82 lab=vss}
T {POSITIVE HALF} 0 900 0 0 0.3 0.3 {}
T {Narrow W0.3/L10 units for low leakage. The W1/L8 cascodes give MNC and MNS the same VDS, so their leakage cancels at vs.} 0 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1010 0 0 {name=MND1a l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 980 0 1 {name=l83 lab=dn}
C {lab_pin.sym} 20 1010 0 0 {name=l84 lab=dn}
C {lab_pin.sym} 60 1040 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 60 1010 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1010 0 0 {name=MND1b l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 980 0 1 {name=l87 lab=dn}
C {lab_pin.sym} 180 1010 0 0 {name=l88 lab=dn}
C {lab_pin.sym} 220 1040 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 220 1010 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1010 0 0 {name=MNCa l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 980 0 1 {name=l91 lab=ncc}
C {lab_pin.sym} 340 1010 0 0 {name=l92 lab=dn}
C {lab_pin.sym} 380 1040 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 380 1010 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1010 0 0 {name=MNCb l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 980 0 1 {name=l95 lab=ncc}
C {lab_pin.sym} 500 1010 0 0 {name=l96 lab=dn}
C {lab_pin.sym} 540 1040 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 540 1010 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1010 0 0 {name=MNCCa l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 980 0 1 {name=l99 lab=pp}
C {lab_pin.sym} 660 1010 0 0 {name=l100 lab=ncas}
C {lab_pin.sym} 700 1040 0 1 {name=l101 lab=ncc}
C {lab_pin.sym} 700 1010 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1010 0 0 {name=MNCCb l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 980 0 1 {name=l103 lab=pp}
C {lab_pin.sym} 820 1010 0 0 {name=l104 lab=ncas}
C {lab_pin.sym} 860 1040 0 1 {name=l105 lab=ncc}
C {lab_pin.sym} 860 1010 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1010 0 0 {name=MPD2a l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 980 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 980 1010 0 0 {name=l108 lab=pp}
C {lab_pin.sym} 1020 1040 0 1 {name=l109 lab=pp}
C {lab_pin.sym} 1020 1010 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1010 0 0 {name=MPD2b l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 980 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1140 1010 0 0 {name=l112 lab=pp}
C {lab_pin.sym} 1180 1040 0 1 {name=l113 lab=pp}
C {lab_pin.sym} 1180 1010 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1150 0 0 {name=MPE2a l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1120 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 20 1150 0 0 {name=l116 lab=pp}
C {lab_pin.sym} 60 1180 0 1 {name=l117 lab=envc}
C {lab_pin.sym} 60 1150 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1150 0 0 {name=MPE2b l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1120 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 180 1150 0 0 {name=l120 lab=pp}
C {lab_pin.sym} 220 1180 0 1 {name=l121 lab=envc}
C {lab_pin.sym} 220 1150 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1150 0 0 {name=MPS2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1120 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 340 1150 0 0 {name=l124 lab=pp}
C {lab_pin.sym} 380 1180 0 1 {name=l125 lab=vs}
C {lab_pin.sym} 380 1150 0 1 {name=l126 lab=vdd}
T {CLAMPS} 0 1320 0 0 0.3 0.3 {}
T {Long L. The gate is on pd, so VGS is near -vcm while running.} 0 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1430 0 0 {name=MCE l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 1400 0 1 {name=l127 lab=envc}
C {lab_pin.sym} 20 1430 0 0 {name=l128 lab=pd}
C {lab_pin.sym} 60 1460 0 1 {name=l129 lab=vcm}
C {lab_pin.sym} 60 1430 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1430 0 0 {name=MCS l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1400 0 1 {name=l131 lab=vs}
C {lab_pin.sym} 180 1430 0 0 {name=l132 lab=pd}
C {lab_pin.sym} 220 1460 0 1 {name=l133 lab=vcm}
C {lab_pin.sym} 220 1430 0 1 {name=l134 lab=vss}
T {ENVELOPE CAPACITOR} 0 1600 0 0 0.3 0.3 {}
T {8 pF against the degenerated leak's Gl of 25 to 26 nS sets Cenv/Gl near 0.31 ms (0.36 ms with 29 pF on the plain pair's 81 nS), so that a tone still settles to 3% within 2 ms at slow_cold, where 9 pF took 2.25 ms.} 0 1625 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 40 1710 0 0 {name=CE1 model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 40 1680 0 1 {name=l135 lab=envc}
C {lab_pin.sym} 40 1740 0 1 {name=l136 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 1710 0 0 {name=CE2 model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1680 0 1 {name=l137 lab=envc}
C {lab_pin.sym} 200 1740 0 1 {name=l138 lab=vss}
T {SERVO CAPACITOR} 0 1880 0 0 0.3 0.3 {}
T {25 pF sets Cs/Gr near 0.25 ms (650 Hz).} 0 1905 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 40 1990 0 0 {name=CS1 model=cap_cmim w=70u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 40 1960 0 1 {name=l143 lab=vs}
C {lab_pin.sym} 40 2020 0 1 {name=l144 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 1990 0 0 {name=CS2 model=cap_cmim w=70u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1960 0 1 {name=l145 lab=vs}
C {lab_pin.sym} 200 2020 0 1 {name=l146 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 1990 0 0 {name=CS3 model=cap_cmim w=70u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 360 1960 0 1 {name=l147 lab=vs}
C {lab_pin.sym} 360 2020 0 1 {name=l148 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 1990 0 0 {name=CS4 model=cap_cmim w=70u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1960 0 1 {name=l149 lab=vs}
C {lab_pin.sym} 520 2020 0 1 {name=l150 lab=vss}
T {WIRE LOADS} 0 2160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 40 2270 0 0 {name=CP1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 40 2240 0 1 {name=l151 lab=x}
C {lab_pin.sym} 40 2300 0 1 {name=l152 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 2270 0 0 {name=CP2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 2240 0 1 {name=l153 lab=g}
C {lab_pin.sym} 200 2300 0 1 {name=l154 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 2270 0 0 {name=CP3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 360 2240 0 1 {name=l155 lab=dp}
C {lab_pin.sym} 360 2300 0 1 {name=l156 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 2270 0 0 {name=CP4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 520 2240 0 1 {name=l157 lab=dn}
C {lab_pin.sym} 520 2300 0 1 {name=l158 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 680 2270 0 0 {name=CP5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 680 2240 0 1 {name=l159 lab=pp}
C {lab_pin.sym} 680 2300 0 1 {name=l160 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 2270 0 0 {name=CP6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 840 2240 0 1 {name=l161 lab=sn}
C {lab_pin.sym} 840 2300 0 1 {name=l162 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 2270 0 0 {name=CP7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 2240 0 1 {name=l163 lab=a1}
C {lab_pin.sym} 1000 2300 0 1 {name=l164 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1160 2270 0 0 {name=CP8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1160 2240 0 1 {name=l165 lab=a2}
C {lab_pin.sym} 1160 2300 0 1 {name=l166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 40 2410 0 0 {name=CP9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 40 2380 0 1 {name=l167 lab=m1}
C {lab_pin.sym} 40 2440 0 1 {name=l168 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 2410 0 0 {name=CP10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 2380 0 1 {name=l169 lab=at}
C {lab_pin.sym} 200 2440 0 1 {name=l170 lab=vss}
T {LEAK REPLICA} 0 2560 0 0 0.3 0.3 {}
T {At ff and 70 C an idle W0.3/L10 NMOS conducts near 0.7 nA at VGS = 0, so MNCa/MNCb feed pp some 1.3 nA with no signal, and MPE2 copies it into envc. Two matched units under matched cascodes draw the same current from envc. The minimum switch on pd_b keeps the replica from drawing on vcm through the clamp in power-down.} 0 2585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 2670 0 0 {name=MNLa l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 2640 0 1 {name=l171 lab=nlc}
C {lab_pin.sym} 20 2670 0 0 {name=l172 lab=vss}
C {lab_pin.sym} 60 2700 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 60 2670 0 1 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2670 0 0 {name=MNLb l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2640 0 1 {name=l175 lab=nlc}
C {lab_pin.sym} 180 2670 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 220 2700 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 220 2670 0 1 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2670 0 0 {name=MNLCa l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2640 0 1 {name=l179 lab=lsw}
C {lab_pin.sym} 340 2670 0 0 {name=l180 lab=ncas}
C {lab_pin.sym} 380 2700 0 1 {name=l181 lab=nlc}
C {lab_pin.sym} 380 2670 0 1 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2670 0 0 {name=MNLCb l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2640 0 1 {name=l183 lab=lsw}
C {lab_pin.sym} 500 2670 0 0 {name=l184 lab=ncas}
C {lab_pin.sym} 540 2700 0 1 {name=l185 lab=nlc}
C {lab_pin.sym} 540 2670 0 1 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2670 0 0 {name=MNLS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2640 0 1 {name=l187 lab=envc}
C {lab_pin.sym} 660 2670 0 0 {name=l188 lab=pd_b}
C {lab_pin.sym} 700 2700 0 1 {name=l189 lab=lsw}
C {lab_pin.sym} 700 2670 0 1 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -110 0 0 {name=MA3b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -140 0 1 {name=l191 lab=at}
C {lab_pin.sym} 820 -110 0 0 {name=l192 lab=ncas}
C {lab_pin.sym} 860 -80 0 1 {name=l193 lab=tcb}
C {lab_pin.sym} 860 -110 0 1 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -110 0 0 {name=MA4b l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -140 0 1 {name=l195 lab=tcb}
C {lab_pin.sym} 980 -110 0 0 {name=l196 lab=nbias}
C {lab_pin.sym} 1020 -80 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 1020 -110 0 1 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -110 0 0 {name=MA11 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -140 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 340 -110 0 0 {name=l200 lab=a2}
C {lab_pin.sym} 380 -80 0 1 {name=l201 lab=q}
C {lab_pin.sym} 380 -110 0 1 {name=l202 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -110 0 0 {name=MA12 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -140 0 1 {name=l203 lab=q}
C {lab_pin.sym} 500 -110 0 0 {name=l204 lab=q}
C {lab_pin.sym} 540 -80 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 540 -110 0 1 {name=l206 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 170 0 0 {name=CG2 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 200 140 0 1 {name=l207 lab=g}
C {lab_pin.sym} 200 200 0 1 {name=l208 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 2410 0 0 {name=CP11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 360 2380 0 1 {name=l209 lab=q}
C {lab_pin.sym} 360 2440 0 1 {name=l210 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1320 730 0 0 {name=MPS1b l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 700 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1300 730 0 0 {name=l212 lab=dp}
C {lab_pin.sym} 1340 760 0 1 {name=l213 lab=sn}
C {lab_pin.sym} 1340 730 0 1 {name=l214 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 730 0 0 {name=MND2b l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 700 0 1 {name=l215 lab=sn}
C {lab_pin.sym} 1460 730 0 0 {name=l216 lab=sn}
C {lab_pin.sym} 1500 760 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 1500 730 0 1 {name=l218 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 730 0 0 {name=MNSb l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 700 0 1 {name=l219 lab=nsc}
C {lab_pin.sym} 1620 730 0 0 {name=l220 lab=sn}
C {lab_pin.sym} 1660 760 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 1660 730 0 1 {name=l222 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 730 0 0 {name=MNSCb l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 700 0 1 {name=l223 lab=vs}
C {lab_pin.sym} 1780 730 0 0 {name=l224 lab=ncas}
C {lab_pin.sym} 1820 760 0 1 {name=l225 lab=nsc}
C {lab_pin.sym} 1820 730 0 1 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1150 0 0 {name=MPS2b l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 1120 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 1500 1150 0 0 {name=l228 lab=pp}
C {lab_pin.sym} 1540 1180 0 1 {name=l229 lab=vs}
C {lab_pin.sym} 1540 1150 0 1 {name=l230 lab=vdd}
