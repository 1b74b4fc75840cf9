.subckt gm_dd inp inn out nbias ncas vdd vss
XM6a t1 nbias t1m vss sg13_lv_nmos w=2u l=8u ng=2 m=1
XM6b t1m nbias vss vss sg13_lv_nmos w=2u l=8u ng=2 m=1
XM10 out d1 vdd vdd sg13_lv_pmos w=4u l=8u ng=1 m=1
XC1 d1 vss cparasitic C=6f
.ends
