* LOW-PASS SECTION
* follower-integrator, corner at the band-pass centre
.subckt lp1 in lp vcm pd nbias ncas vdd vss
Xg in lp lp nbias ncas vdd vss gm_dd
* C1 = Gm/(2 pi 2.06 kHz) at the simulated Gm of 118 nS
XC1 lp vss cap_cmim w=77u l=77u
* power-down clamp to vcm; long L keeps its leakage far below the integrator current
XMclamp lp pd vcm vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1
.ends
