* BAND-PASS SECTION
* two-integrator loop, each Gm two gm_dd in parallel; Q = sqrt(Ca/Cb), f0 = Gm/(2 pi sqrt(Ca Cb))
.subckt bp2 lp bp vcm clamp nbias ncas vdd vss
Xg1a lp b bp nbias ncas vdd vss gm_dd
Xg1b lp b bp nbias ncas vdd vss gm_dd
Xgqa vcm bp bp nbias ncas vdd vss gm_dd
Xgqb vcm bp bp nbias ncas vdd vss gm_dd
Xg2a bp vcm b nbias ncas vdd vss gm_dd
Xg2b bp vcm b nbias ncas vdd vss gm_dd
* Ca/Cb near 3.4 for Q = 2, since the cells' output conductance damps the loop
XCa bp vss cap_cmim w=119.3u l=119.3u
XCb b vss cap_cmim w=74.7u l=74.7u

* WAKE-UP CLAMPS
XMclampbp bp clamp vcm vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
XMclampb b clamp vcm vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
.ends
