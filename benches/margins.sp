margins: saturation margins of every sink, cascode and mirror output, and the unit current
.include $ROOT/benches/stimulus.inc
.include $ROOT/spice/lp1.sp
.include $ROOT/spice/bp2.sp

* SUPPLY, CONTROLS AND BIAS
Vdd vdd 0 {vdd}
Xref iref_src vdd 0 ptat_ref
Viref iref_src iref 0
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
Xgl vcm envc envc nbias vdda 0 leak
Xfollower envc env nbias ncas vdda 0 follower
Xload env 0 sample_load

* PMOS UNIT OF pbias AND pcas, into vcm
XMprobe_sink probe_mid pbias vdda vdda sg13_lv_pmos w=1u l=8u ng=1 m=1
XMprobe_cascode probe pcas probe_mid vdda sg13_lv_pmos w=2u l=1u ng=1 m=1
Vprobe probe vcm 0

.control
set num_threads=1
op
let vt = v(thermal)

* UNIT CURRENTS, over half the current into iref
let half_iref = i(viref)/2
let unit_ratio = @n.xbp.xg1a.xm6a.nsg13_lv_nmos[ids]/half_iref
let follower_unit_ratio = @n.xfollower.xms1.nsg13_lv_nmos[ids]/half_iref
let pmos_unit_ratio = i(vprobe)/half_iref
echo "unit_ratio = $&unit_ratio"
echo "follower_unit_ratio = $&follower_unit_ratio"
echo "pmos_unit_ratio = $&pmos_unit_ratio"

* NMOS MIRROR OF gm_dd
* The copy's lower pair runs at its diode's own VDS through the stacked cascode, so when hot both sit below
* the model's VDSsat in moderate inversion. What counts there is the ratio of copy to diode, not the margin.
let nmos_mirror_ratio = @n.xbp.xg1a.xm14a.nsg13_lv_nmos[ids]/@n.xbp.xg1a.xm13a.nsg13_lv_nmos[ids]
echo "nmos_mirror_ratio = $&nmos_mirror_ratio"

* MARGINS, VDS - VDSsat in units of Vt
* A sink built as two devices in series is one long device: its VDS is the sum of both, and its VDSsat is that
* of the upper device, whose source sits on the lower one.
let tail_sink = (@n.xbp.xg1a.xm6a.nsg13_lv_nmos[vds] + @n.xbp.xg1a.xm6b.nsg13_lv_nmos[vds] - @n.xbp.xg1a.xm6a.nsg13_lv_nmos[vdss])/vt
let tail_sink_b = (@n.xbp.xg1a.xm8a.nsg13_lv_nmos[vds] + @n.xbp.xg1a.xm8b.nsg13_lv_nmos[vds] - @n.xbp.xg1a.xm8a.nsg13_lv_nmos[vdss])/vt
let tail_cascode = (@n.xbp.xg1a.xm5.nsg13_lv_nmos[vds] - @n.xbp.xg1a.xm5.nsg13_lv_nmos[vdss])/vt
let tail_cascode_b = (@n.xbp.xg1a.xm7.nsg13_lv_nmos[vds] - @n.xbp.xg1a.xm7.nsg13_lv_nmos[vdss])/vt
let mirror_n = (@n.xbp.xg1a.xm16a.nsg13_lv_nmos[vds] - @n.xbp.xg1a.xm16a.nsg13_lv_nmos[vdss])/vt
let mirror_n_low = (@n.xbp.xg1a.xm14a.nsg13_lv_nmos[vds] - @n.xbp.xg1a.xm14a.nsg13_lv_nmos[vdss])/vt
let follower_sink = (@n.xfollower.xms1.nsg13_lv_nmos[vds] - @n.xfollower.xms1.nsg13_lv_nmos[vdss])/vt
let follower_cascode = (@n.xfollower.xmc1.nsg13_lv_nmos[vds] - @n.xfollower.xmc1.nsg13_lv_nmos[vdss])/vt
let reference_sink = (@n.xbias.xmrs1a.nsg13_lv_nmos[vds] + @n.xbias.xmrs1b.nsg13_lv_nmos[vds] - @n.xbias.xmrs1a.nsg13_lv_nmos[vdss])/vt
let reference_cascode = (@n.xbias.xmrc1.nsg13_lv_nmos[vds] - @n.xbias.xmrc1.nsg13_lv_nmos[vdss])/vt
let pmos_line_sink = (@n.xbias.xmpn.nsg13_lv_nmos[vds] - @n.xbias.xmpn.nsg13_lv_nmos[vdss])/vt
let mirror_p = (@n.xbp.xg1a.xm10.nsg13_lv_pmos[vds] - @n.xbp.xg1a.xm10.nsg13_lv_pmos[vdss])/vt
let mirror_p_b = (@n.xbp.xg1a.xm12.nsg13_lv_pmos[vds] - @n.xbp.xg1a.xm12.nsg13_lv_pmos[vdss])/vt
let pmos_line_diode = (@n.xbias.xmps.nsg13_lv_pmos[vds] - @n.xbias.xmps.nsg13_lv_pmos[vdss])/vt
let pmos_line_cascode = (@n.xbias.xmpc.nsg13_lv_pmos[vds] - @n.xbias.xmpc.nsg13_lv_pmos[vdss])/vt
let margins = vector(14)
let margins[0] = tail_sink
let margins[1] = tail_sink_b
let margins[2] = tail_cascode
let margins[3] = tail_cascode_b
let margins[4] = mirror_n
let margins[5] = follower_sink
let margins[6] = follower_cascode
let margins[7] = reference_sink
let margins[8] = reference_cascode
let margins[9] = pmos_line_sink
let margins[10] = mirror_p
let margins[11] = mirror_p_b
let margins[12] = pmos_line_diode
let margins[13] = pmos_line_cascode
echo "tail_sink_vt = $&tail_sink"
echo "tail_sink_b_vt = $&tail_sink_b"
echo "tail_cascode_vt = $&tail_cascode"
echo "tail_cascode_b_vt = $&tail_cascode_b"
echo "mirror_n_vt = $&mirror_n"
echo "mirror_n_low_vt = $&mirror_n_low"
echo "follower_sink_vt = $&follower_sink"
echo "follower_cascode_vt = $&follower_cascode"
echo "reference_sink_vt = $&reference_sink"
echo "reference_cascode_vt = $&reference_cascode"
echo "pmos_line_sink_vt = $&pmos_line_sink"
echo "mirror_p_vt = $&mirror_p"
echo "mirror_p_b_vt = $&mirror_p_b"
echo "pmos_line_diode_vt = $&pmos_line_diode"
echo "pmos_line_cascode_vt = $&pmos_line_cascode"
let min_margin_vt = vecmin(margins)
echo "min_margin_vt = $&min_margin_vt"
.endc
.end
