margins: saturation margins of the tails, mirrors and followers
.include $ROOT/benches/stimulus.inc
.include $ROOT/spice/lp1.sp
.include $ROOT/spice/bp2.sp

* SUPPLY, CONTROLS AND BIAS
Vdd vdd 0 {vdd}
Xref iref 0 ptat_ref
Xvcm vcm 0 host_vcm
Rpdb pd_b vdd 10k
Rpd pd 0 10k
Rboost boost 0 10k
Rboostb boost_b vdd 10k
Xbias iref vdda nbias ncas pbias pcas pd_b pd boost boost_b vdd 0 bias
Bthermal thermal 0 V = 8.617333e-5*(temper + 273.15)

* PATH AT REST, with Gr's output held where the rectifier holds it
Xmic vcm in 0 mic
Xlp in lp vcm pd nbias ncas vdda 0 lp1
Xbp lp bp vcm pd nbias ncas vdda 0 bp2
Xgr bp vs x nbias ncas vdda 0 gm_dd
Rvs vs vcm 1G
Vx x 0 0.8
Xgl vcm envc envc nbias ncas vdda 0 leak
Xfollower envc env nbias ncas vdda 0 follower
Xload env 0 sample_load

.control
set num_threads=1
op
let vt = v(thermal)

* TAIL SINKS AND CASCODES, MIRROR OUTPUTS
let tail_sink = @n.xbp.xg1a.xm6.nsg13_lv_nmos[vds] - @n.xbp.xg1a.xm6.nsg13_lv_nmos[vdss]
let tail_cascode = @n.xbp.xg1a.xm5.nsg13_lv_nmos[vds] - @n.xbp.xg1a.xm5.nsg13_lv_nmos[vdss]
let mirror_p = @n.xbp.xg1a.xm10.nsg13_lv_pmos[vds] - @n.xbp.xg1a.xm10.nsg13_lv_pmos[vdss]
let mirror_n = @n.xbp.xg1a.xm16a.nsg13_lv_nmos[vds] - @n.xbp.xg1a.xm16a.nsg13_lv_nmos[vdss]
let mirror_n_low = @n.xbp.xg1a.xm14a.nsg13_lv_nmos[vds] - @n.xbp.xg1a.xm14a.nsg13_lv_nmos[vdss]

* FOLLOWER
let follower_sink = @n.xfollower.xms1.nsg13_lv_nmos[vds] - @n.xfollower.xms1.nsg13_lv_nmos[vdss]
let follower_cascode = @n.xfollower.xmc1.nsg13_lv_nmos[vds] - @n.xfollower.xmc1.nsg13_lv_nmos[vdss]

let margins = vector(7)
let margins[0] = tail_sink
let margins[1] = tail_cascode
let margins[2] = mirror_p
let margins[3] = mirror_n
let margins[4] = mirror_n_low
let margins[5] = follower_sink
let margins[6] = follower_cascode
print margins/vt
let min_margin_vt = vecmin(margins)/vt
echo "min_margin_vt = $&min_margin_vt"
.endc
.end
