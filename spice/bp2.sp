* BAND-PASS SECTION
* two-integrator loop, each Gm two gm_dd in parallel; Q = sqrt(Ca/Cb), f0 = Gm/(2 pi sqrt(Ca Cb))
.subckt bp2 lp bp vcm clamp nbias ncas vdd vss
Xg1a lp b bp nbias ncas vdd vss gm_dd
Xg1b lp b bp nbias ncas vdd vss gm_dd
Xgqa vcm bp bp nbias ncas vdd vss gm_dd
Xgqb vcm bp bp nbias ncas vdd vss gm_dd
Xg2a bp vcm b nbias ncas vdd vss gm_dd
Xg2b bp vcm b nbias ncas vdd vss gm_dd
* Ca near Cb puts bp_q near 1.15, which keeps the swing of lp - b at G1 inside its linear range over mismatch
XCa bp vss cap_cmim w=91.1u l=91.1u
XCb b vss cap_cmim w=91.5u l=91.5u

* WAKE-UP CLAMPS
XMclampbp bp clamp vcm vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
XMclampb b clamp vcm vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
.ends
