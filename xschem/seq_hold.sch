v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -900 0 0 {name=p1 lab=en}
C {ipin.sym} -300 -870 0 0 {name=p2 lab=rst_n}
C {ipin.sym} -300 -840 0 0 {name=p3 lab=en_core}
C {ipin.sym} -300 -810 0 0 {name=p4 lab=pd_b_seq}
C {ipin.sym} -300 -780 0 0 {name=p5 lab=boost_seq}
C {ipin.sym} -300 -750 0 0 {name=p6 lab=ready_seq}
C {opin.sym} -260 -720 0 0 {name=p7 lab=power_on}
C {opin.sym} -260 -690 0 0 {name=p8 lab=pd_b_out}
C {opin.sym} -260 -660 0 0 {name=p9 lab=boost_out}
C {opin.sym} -260 -630 0 0 {name=p10 lab=ready_out}
C {iopin.sym} -300 -600 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 -570 0 0 {name=p12 lab=vss}
T {POWER-ON CLEAR} 0 -620 0 0 0.3 0.3 {}
T {A PMOS diode charges por, so por_ok stays low until vdd is about two thresholds up, on a ramp or a step;} 0 -600 0 0 0.2 0.2 {}
T {the keeper then holds por at vdd, so only minimum gates of the clear see the supply in standby. M9 empties por when vdd falls.} 0 -585 0 0 0.2 0.2 {}
T {M10, off in standby, is 1 um long, and M16 and M17, off in standby, are two in series. The keeper is two minimum PMOS in series and M10 is 0.3 um wide, so that after a supply step the first inverter turns the keeper off long before it fills por.} 0 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=M1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -350 0 1 {name=lc1a lab=vdd}
C {lab_pin.sym} -20 -320 0 0 {name=lc1b lab=por}
C {lab_pin.sym} 20 -290 0 1 {name=lc1c lab=por}
C {lab_pin.sym} 20 -320 0 1 {name=lc1d lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -250 0 1 {name=lc2a lab=k21}
C {lab_pin.sym} -20 -220 0 0 {name=lc2b lab=por_b}
C {lab_pin.sym} 20 -190 0 1 {name=lc2c lab=por}
C {lab_pin.sym} 20 -220 0 1 {name=lc2d lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -320 0 0 {name=M10 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -350 0 1 {name=lc10a lab=vdd}
C {lab_pin.sym} 380 -320 0 0 {name=lc10b lab=por}
C {lab_pin.sym} 420 -290 0 1 {name=lc10c lab=por_b}
C {lab_pin.sym} 420 -320 0 1 {name=lc10d lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -220 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -250 0 1 {name=lc12a lab=por_b}
C {lab_pin.sym} 380 -220 0 0 {name=lc12b lab=por}
C {lab_pin.sym} 420 -190 0 1 {name=lc12c lab=vss}
C {lab_pin.sym} 420 -220 0 1 {name=lc12d lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -320 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -350 0 1 {name=lc14a lab=vdd}
C {lab_pin.sym} 540 -320 0 0 {name=lc14b lab=por_b}
C {lab_pin.sym} 580 -290 0 1 {name=lc14c lab=por_ok}
C {lab_pin.sym} 580 -320 0 1 {name=lc14d lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -320 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -350 0 1 {name=l33 lab=por}
C {lab_pin.sym} 140 -320 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 180 -290 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 180 -320 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 300 -290 0 0 {name=C1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -320 0 1 {name=l37 lab=por}
C {lab_pin.sym} 300 -260 0 1 {name=l38 lab=vss}
T {RESET-DOMINANT LATCH (q_b low when set)} 800 -620 0 0 0.3 0.3 {}
T {q_b falls only while en, rst_n and por_ok are all high and either q or ready_seq with en_core pulls it;} 800 -600 0 0 0.2 0.2 {}
T {minimum devices; every NMOS network that is off after ready or in power-down has two or three in series, and every such PMOS is one device 1 um long, which leak least of each kind} 800 -585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -320 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -350 0 1 {name=l71 lab=q_b}
C {lab_pin.sym} 780 -320 0 0 {name=l72 lab=en}
C {lab_pin.sym} 820 -290 0 1 {name=l73 lab=k1}
C {lab_pin.sym} 820 -320 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -220 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -250 0 1 {name=l75 lab=k1}
C {lab_pin.sym} 780 -220 0 0 {name=l76 lab=rst_n}
C {lab_pin.sym} 820 -190 0 1 {name=l77 lab=k2}
C {lab_pin.sym} 820 -220 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -120 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -150 0 1 {name=l79 lab=k2}
C {lab_pin.sym} 780 -120 0 0 {name=l80 lab=por_ok}
C {lab_pin.sym} 820 -90 0 1 {name=l81 lab=k3}
C {lab_pin.sym} 820 -120 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -20 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -50 0 1 {name=l83 lab=k3}
C {lab_pin.sym} 780 -20 0 0 {name=l84 lab=q}
C {lab_pin.sym} 820 10 0 1 {name=l85 lab=k4}
C {lab_pin.sym} 820 -20 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 80 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 50 0 1 {name=l87 lab=k4}
C {lab_pin.sym} 780 80 0 0 {name=l88 lab=q}
C {lab_pin.sym} 820 110 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 820 80 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -320 0 0 {name=M23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -350 0 1 {name=l91 lab=k3}
C {lab_pin.sym} 940 -320 0 0 {name=l92 lab=ready_seq}
C {lab_pin.sym} 980 -290 0 1 {name=l93 lab=k5}
C {lab_pin.sym} 980 -320 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -220 0 0 {name=M24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -250 0 1 {name=l95 lab=k5}
C {lab_pin.sym} 940 -220 0 0 {name=l96 lab=en_core}
C {lab_pin.sym} 980 -190 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 980 -220 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -320 0 0 {name=M25 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -350 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1100 -320 0 0 {name=l100 lab=en}
C {lab_pin.sym} 1140 -290 0 1 {name=l101 lab=u1}
C {lab_pin.sym} 1140 -320 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -220 0 0 {name=M26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -250 0 1 {name=l103 lab=u1}
C {lab_pin.sym} 1100 -220 0 0 {name=l104 lab=en}
C {lab_pin.sym} 1140 -190 0 1 {name=l105 lab=q_b}
C {lab_pin.sym} 1140 -220 0 1 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -120 0 0 {name=M27 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -150 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1100 -120 0 0 {name=l108 lab=rst_n}
C {lab_pin.sym} 1140 -90 0 1 {name=l109 lab=u2}
C {lab_pin.sym} 1140 -120 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -20 0 0 {name=M28 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -50 0 1 {name=l111 lab=u2}
C {lab_pin.sym} 1100 -20 0 0 {name=l112 lab=rst_n}
C {lab_pin.sym} 1140 10 0 1 {name=l113 lab=q_b}
C {lab_pin.sym} 1140 -20 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 80 0 0 {name=M29 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 50 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1100 80 0 0 {name=l116 lab=por_ok}
C {lab_pin.sym} 1140 110 0 1 {name=l117 lab=u3}
C {lab_pin.sym} 1140 80 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 180 0 0 {name=M30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 150 0 1 {name=l119 lab=u3}
C {lab_pin.sym} 1100 180 0 0 {name=l120 lab=por_ok}
C {lab_pin.sym} 1140 210 0 1 {name=l121 lab=q_b}
C {lab_pin.sym} 1140 180 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -320 0 0 {name=M31 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -350 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1260 -320 0 0 {name=l124 lab=ready_seq}
C {lab_pin.sym} 1300 -290 0 1 {name=l125 lab=u4}
C {lab_pin.sym} 1300 -320 0 1 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -220 0 0 {name=M32 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -250 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1260 -220 0 0 {name=l128 lab=en_core}
C {lab_pin.sym} 1300 -190 0 1 {name=l129 lab=u4}
C {lab_pin.sym} 1300 -220 0 1 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -120 0 0 {name=M33 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -150 0 1 {name=l131 lab=u4}
C {lab_pin.sym} 1260 -120 0 0 {name=l132 lab=q}
C {lab_pin.sym} 1300 -90 0 1 {name=l133 lab=u5}
C {lab_pin.sym} 1300 -120 0 1 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -20 0 0 {name=M34 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -50 0 1 {name=l135 lab=u5}
C {lab_pin.sym} 1260 -20 0 0 {name=l136 lab=q}
C {lab_pin.sym} 1300 10 0 1 {name=l137 lab=q_b}
C {lab_pin.sym} 1300 -20 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -320 0 0 {name=M35 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -350 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1420 -320 0 0 {name=l140 lab=q_b}
C {lab_pin.sym} 1460 -290 0 1 {name=l141 lab=q}
C {lab_pin.sym} 1460 -320 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -220 0 0 {name=M36 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -250 0 1 {name=l143 lab=q}
C {lab_pin.sym} 1420 -220 0 0 {name=l144 lab=q_b}
C {lab_pin.sym} 1460 -190 0 1 {name=l145 lab=k6}
C {lab_pin.sym} 1460 -220 0 1 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -120 0 0 {name=M37 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -150 0 1 {name=l147 lab=k6}
C {lab_pin.sym} 1420 -120 0 0 {name=l148 lab=q_b}
C {lab_pin.sym} 1460 -90 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 1460 -120 0 1 {name=l150 lab=vss}
T {SUPPLY OF THE COUNTER (power_on = en and not set)} 1750 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -320 0 0 {name=M38 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -350 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1730 -320 0 0 {name=l152 lab=en}
C {lab_pin.sym} 1770 -290 0 1 {name=l153 lab=power_b}
C {lab_pin.sym} 1770 -320 0 1 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -220 0 0 {name=M39 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -250 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1730 -220 0 0 {name=l156 lab=q_b}
C {lab_pin.sym} 1770 -190 0 1 {name=l157 lab=power_b}
C {lab_pin.sym} 1770 -220 0 1 {name=l158 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -120 0 0 {name=M40 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -150 0 1 {name=l159 lab=power_b}
C {lab_pin.sym} 1730 -120 0 0 {name=l160 lab=en}
C {lab_pin.sym} 1770 -90 0 1 {name=l161 lab=k15}
C {lab_pin.sym} 1770 -120 0 1 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -20 0 0 {name=M41 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -50 0 1 {name=l163 lab=k15}
C {lab_pin.sym} 1730 -20 0 0 {name=l164 lab=en}
C {lab_pin.sym} 1770 10 0 1 {name=l165 lab=k17}
C {lab_pin.sym} 1770 -20 0 1 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 80 0 0 {name=M42 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 50 0 1 {name=l167 lab=k7}
C {lab_pin.sym} 1730 80 0 0 {name=l168 lab=q_b}
C {lab_pin.sym} 1770 110 0 1 {name=l169 lab=k8}
C {lab_pin.sym} 1770 80 0 1 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 180 0 0 {name=M43 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 150 0 1 {name=l171 lab=k8}
C {lab_pin.sym} 1730 180 0 0 {name=l172 lab=q_b}
C {lab_pin.sym} 1770 210 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 1770 180 0 1 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1910 -220 0 0 {name=M45 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1930 -250 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1890 -220 0 0 {name=l180 lab=power_b}
C {lab_pin.sym} 1930 -190 0 1 {name=l181 lab=power_on}
C {lab_pin.sym} 1930 -220 0 1 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1910 -120 0 0 {name=M46 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1930 -150 0 1 {name=l183 lab=power_on}
C {lab_pin.sym} 1890 -120 0 0 {name=l184 lab=power_b}
C {lab_pin.sym} 1930 -90 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 1930 -120 0 1 {name=l186 lab=vss}
T {OUTPUTS TO dig_buf} 2200 -620 0 0 0.3 0.3 {}
T {the counter's outputs pass only with en_core high, and the latch overrides them, so a floating} 2200 -600 0 0 0.2 0.2 {}
T {output of the unpowered counter meets an open stack in every gate} 2200 -585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -320 0 0 {name=M47 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -350 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 2180 -320 0 0 {name=l188 lab=q}
C {lab_pin.sym} 2220 -290 0 1 {name=l189 lab=u7}
C {lab_pin.sym} 2220 -320 0 1 {name=l190 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -220 0 0 {name=M48 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -250 0 1 {name=l191 lab=u7}
C {lab_pin.sym} 2180 -220 0 0 {name=l192 lab=q}
C {lab_pin.sym} 2220 -190 0 1 {name=l193 lab=u8}
C {lab_pin.sym} 2220 -220 0 1 {name=l194 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -120 0 0 {name=M49 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -150 0 1 {name=l195 lab=u8}
C {lab_pin.sym} 2180 -120 0 0 {name=l196 lab=pd_b_seq}
C {lab_pin.sym} 2220 -90 0 1 {name=l197 lab=pd_x}
C {lab_pin.sym} 2220 -120 0 1 {name=l198 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -20 0 0 {name=M50 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -50 0 1 {name=l199 lab=u8}
C {lab_pin.sym} 2180 -20 0 0 {name=l200 lab=en_core}
C {lab_pin.sym} 2220 10 0 1 {name=l201 lab=pd_x}
C {lab_pin.sym} 2220 -20 0 1 {name=l202 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 80 0 0 {name=M51 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 50 0 1 {name=l203 lab=pd_x}
C {lab_pin.sym} 2180 80 0 0 {name=l204 lab=q}
C {lab_pin.sym} 2220 110 0 1 {name=l205 lab=k16}
C {lab_pin.sym} 2220 80 0 1 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 180 0 0 {name=M52 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 150 0 1 {name=l207 lab=k16}
C {lab_pin.sym} 2180 180 0 0 {name=l208 lab=q}
C {lab_pin.sym} 2220 210 0 1 {name=l209 lab=k18}
C {lab_pin.sym} 2220 180 0 1 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 280 0 0 {name=M53 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 250 0 1 {name=l211 lab=pd_x}
C {lab_pin.sym} 2180 280 0 0 {name=l212 lab=pd_b_seq}
C {lab_pin.sym} 2220 310 0 1 {name=l213 lab=k9}
C {lab_pin.sym} 2220 280 0 1 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 380 0 0 {name=M54 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 350 0 1 {name=l215 lab=k9}
C {lab_pin.sym} 2180 380 0 0 {name=l216 lab=en_core}
C {lab_pin.sym} 2220 410 0 1 {name=l217 lab=k19}
C {lab_pin.sym} 2220 380 0 1 {name=l218 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -320 0 0 {name=M55 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -350 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 2340 -320 0 0 {name=l220 lab=pd_x}
C {lab_pin.sym} 2380 -290 0 1 {name=l221 lab=pd_b_out}
C {lab_pin.sym} 2380 -320 0 1 {name=l222 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 -220 0 0 {name=M56 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -250 0 1 {name=l223 lab=pd_b_out}
C {lab_pin.sym} 2340 -220 0 0 {name=l224 lab=pd_x}
C {lab_pin.sym} 2380 -190 0 1 {name=l225 lab=k10}
C {lab_pin.sym} 2380 -220 0 1 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 -120 0 0 {name=M57 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -150 0 1 {name=l227 lab=k10}
C {lab_pin.sym} 2340 -120 0 0 {name=l228 lab=pd_x}
C {lab_pin.sym} 2380 -90 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 2380 -120 0 1 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -320 0 0 {name=M58 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 -350 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 2500 -320 0 0 {name=l232 lab=boost_seq}
C {lab_pin.sym} 2540 -290 0 1 {name=l233 lab=boost_x}
C {lab_pin.sym} 2540 -320 0 1 {name=l234 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -220 0 0 {name=M59 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 -250 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 2500 -220 0 0 {name=l236 lab=en_core}
C {lab_pin.sym} 2540 -190 0 1 {name=l237 lab=boost_x}
C {lab_pin.sym} 2540 -220 0 1 {name=l238 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -120 0 0 {name=M60 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 -150 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 2500 -120 0 0 {name=l240 lab=q_b}
C {lab_pin.sym} 2540 -90 0 1 {name=l241 lab=boost_x}
C {lab_pin.sym} 2540 -120 0 1 {name=l242 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -20 0 0 {name=M61 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 -50 0 1 {name=l243 lab=boost_x}
C {lab_pin.sym} 2500 -20 0 0 {name=l244 lab=boost_seq}
C {lab_pin.sym} 2540 10 0 1 {name=l245 lab=k11}
C {lab_pin.sym} 2540 -20 0 1 {name=l246 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 80 0 0 {name=M62 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 50 0 1 {name=l247 lab=k11}
C {lab_pin.sym} 2500 80 0 0 {name=l248 lab=en_core}
C {lab_pin.sym} 2540 110 0 1 {name=l249 lab=k20}
C {lab_pin.sym} 2540 80 0 1 {name=l250 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 180 0 0 {name=M63 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 150 0 1 {name=l251 lab=k12}
C {lab_pin.sym} 2500 180 0 0 {name=l252 lab=q_b}
C {lab_pin.sym} 2540 210 0 1 {name=l253 lab=k13}
C {lab_pin.sym} 2540 180 0 1 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 280 0 0 {name=M64 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 250 0 1 {name=l255 lab=k13}
C {lab_pin.sym} 2500 280 0 0 {name=l256 lab=q_b}
C {lab_pin.sym} 2540 310 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 2540 280 0 1 {name=l258 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -220 0 0 {name=M66 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2700 -250 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 2660 -220 0 0 {name=l264 lab=boost_x}
C {lab_pin.sym} 2700 -190 0 1 {name=l265 lab=boost_out}
C {lab_pin.sym} 2700 -220 0 1 {name=l266 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 -120 0 0 {name=M67 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 -150 0 1 {name=l267 lab=boost_out}
C {lab_pin.sym} 2660 -120 0 0 {name=l268 lab=boost_x}
C {lab_pin.sym} 2700 -90 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 2700 -120 0 1 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 -220 0 0 {name=M69 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 -250 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 2820 -220 0 0 {name=l276 lab=q_b}
C {lab_pin.sym} 2860 -190 0 1 {name=l277 lab=ready_out}
C {lab_pin.sym} 2860 -220 0 1 {name=l278 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 -120 0 0 {name=M70 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 -150 0 1 {name=l279 lab=ready_out}
C {lab_pin.sym} 2820 -120 0 0 {name=l280 lab=q_b}
C {lab_pin.sym} 2860 -90 0 1 {name=l281 lab=k14}
C {lab_pin.sym} 2860 -120 0 1 {name=l282 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 -20 0 0 {name=M71 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 -50 0 1 {name=l283 lab=k14}
C {lab_pin.sym} 2820 -20 0 0 {name=l284 lab=q_b}
C {lab_pin.sym} 2860 10 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 2860 -20 0 1 {name=l286 lab=vss}
T {WIRE LOADS} 3100 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 3100 -290 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3100 -320 0 1 {name=l287 lab=q}
C {lab_pin.sym} 3100 -260 0 1 {name=l288 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3220 -290 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3220 -320 0 1 {name=l289 lab=q_b}
C {lab_pin.sym} 3220 -260 0 1 {name=l290 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3340 -290 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3340 -320 0 1 {name=l291 lab=por_ok}
C {lab_pin.sym} 3340 -260 0 1 {name=l292 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3460 -290 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3460 -320 0 1 {name=l293 lab=power_on}
C {lab_pin.sym} 3460 -260 0 1 {name=l294 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3580 -290 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3580 -320 0 1 {name=l295 lab=pd_b_out}
C {lab_pin.sym} 3580 -260 0 1 {name=l296 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3700 -290 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3700 -320 0 1 {name=l297 lab=boost_out}
C {lab_pin.sym} 3700 -260 0 1 {name=l298 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3820 -290 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3820 -320 0 1 {name=l299 lab=ready_out}
C {lab_pin.sym} 3820 -260 0 1 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -120 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -150 0 1 {name=lc16a lab=por_ok}
C {lab_pin.sym} 540 -120 0 0 {name=lc16b lab=por_b}
C {lab_pin.sym} 580 -90 0 1 {name=lc16c lab=r3}
C {lab_pin.sym} 580 -120 0 1 {name=lc16d lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3940 -290 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3940 -320 0 1 {name=l301 lab=por_b}
C {lab_pin.sym} 3940 -260 0 1 {name=l302 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4060 -290 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4060 -320 0 1 {name=l303 lab=k21}
C {lab_pin.sym} 4060 -260 0 1 {name=l304 lab=vss}
T {k21, the strap between the keeper's two devices, carries its wire too: with only their junctions the supply ramp} 3100 -220 0 0 0.2 0.2 {}
T {at typ stopped as the keeper turned on (timestep too small; doc/design_failures.md)} 3100 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 600 0 0 {name=M41b l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 570 0 1 {name=lsM41a lab=k17}
C {lab_pin.sym} 3080 600 0 0 {name=lsM41b lab=en}
C {lab_pin.sym} 3120 630 0 1 {name=lsM41c lab=k7}
C {lab_pin.sym} 3120 600 0 1 {name=lsM41d lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 600 0 0 {name=M52b l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 570 0 1 {name=lsM52a lab=k18}
C {lab_pin.sym} 3280 600 0 0 {name=lsM52b lab=q}
C {lab_pin.sym} 3320 630 0 1 {name=lsM52c lab=vss}
C {lab_pin.sym} 3320 600 0 1 {name=lsM52d lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 600 0 0 {name=M54b l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 570 0 1 {name=lsM54a lab=k19}
C {lab_pin.sym} 3480 600 0 0 {name=lsM54b lab=en_core}
C {lab_pin.sym} 3520 630 0 1 {name=lsM54c lab=vss}
C {lab_pin.sym} 3520 600 0 1 {name=lsM54d lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 600 0 0 {name=M62b l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 570 0 1 {name=lsM62a lab=k20}
C {lab_pin.sym} 3680 600 0 0 {name=lsM62b lab=en_core}
C {lab_pin.sym} 3720 630 0 1 {name=lsM62c lab=k12}
C {lab_pin.sym} 3720 600 0 1 {name=lsM62d lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 600 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 570 0 1 {name=lsM17a lab=r3}
C {lab_pin.sym} 3880 600 0 0 {name=lsM17b lab=por_b}
C {lab_pin.sym} 3920 630 0 1 {name=lsM17c lab=vss}
C {lab_pin.sym} 3920 600 0 1 {name=lsM17d lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 600 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 570 0 1 {name=lsM3a lab=vdd}
C {lab_pin.sym} 4080 600 0 0 {name=lsM3b lab=por_b}
C {lab_pin.sym} 4120 630 0 1 {name=lsM3c lab=k21}
C {lab_pin.sym} 4120 600 0 1 {name=lsM3d lab=vdd}
