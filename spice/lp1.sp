* LOW-PASS SECTION
* follower-integrator, corner at the band-pass centre; each Gm is two gm_dd in parallel, which halves
* the noise power for the same f0 at twice the current and capacitance
.subckt lp1 in lp vcm clamp nbias ncas vdd vss
Xga in lp lp nbias ncas vdd vss gm_dd
Xgb in lp lp nbias ncas vdd vss gm_dd
XC1 lp vss cap_cmim w=94.4u l=94.4u
* clamp to vcm at wake-up; small gate area, since NMOS gate tunnelling at 1.32 V and 70 C would count in the power-down current
XMclamp lp clamp vcm vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
.ends
