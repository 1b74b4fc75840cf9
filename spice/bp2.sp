* BAND-PASS SECTION
* two-integrator loop of equal gm_dd; Q = sqrt(Ca/Cb), f0 = Gm/(2 pi sqrt(Ca Cb))
.subckt bp2 lp bp vcm pd nbias ncas vdd vss
Xg1 lp b bp nbias ncas vdd vss gm_dd
Xgq vcm bp bp nbias ncas vdd vss gm_dd
Xg2 bp vcm b nbias ncas vdd vss gm_dd
* Ca/Cb near 4.7 for Q = 2, since the cells' output conductance damps the loop
XCa bp vss cap_cmim w=113u l=113u
XCb b vss cap_cmim w=52u l=52u

* POWER-DOWN CLAMPS
XMclampbp bp pd vcm vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1
XMclampb b pd vcm vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1
.ends
