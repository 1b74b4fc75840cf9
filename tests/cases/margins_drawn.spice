.subckt gm_dd inp inn out nbias ncas vdd vss
X0 vss vss vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=8u pre_layout=0
X1 t1m nbias t1 vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=8u pre_layout=0
X2 vss nbias t1m vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=8u pre_layout=0
X3 t1 nbias t1m vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=8u pre_layout=0
X4 t1m nbias vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=8u pre_layout=0
X5 vdd d1 out vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=8u pre_layout=0
C0 d1 vss 0.19p
.ends
