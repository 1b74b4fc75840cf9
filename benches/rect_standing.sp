rect_standing: steering currents of the rectifier in silence, with the servo closed, over the peak at FS/128
.include $ROOT/benches/stimulus.inc
.param bp_gain = 0.8
.param peak_in = {bp_gain*fs/128}
.csparam peak_in = {peak_in}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xref iref vdd 0 ptat_ref
Vpd pd 0 0
Vpdb pd_b 0 {vdd}
Vboost boost 0 0
Vboostb boost_b 0 {vdd}
Xbias iref vdda nbias ncas pbias pcas pd_b pd boost boost_b vdd 0 bias

* LEVELS
Xvcm vcm 0 host_vcm
Vbp bp vcm 0

* DUT
* Gr, the leak and the rectifier as the channel joins them, with the servo free on its capacitor
Xgr bp vs x nbias ncas vdda 0 gm_dd
Xgl vcm envc envc nbias vdda 0 leak
Xrect x vs envc vcm pd_b pd nbias ncas pbias pcas vdda 0 rect

* PEAK CURRENT AT FS/128
* Two more copies of Gr on the same bias, their outputs held at vcm, one at zero input and one at the peak
* that bp carries for FS/128 at the input (bp_gain: the channel's in-to-bp gain at f0, 0.78 to 0.84 in
* channel_ac). Their difference is Gr's peak output current.
Vpeak bp_peak vcm {peak_in}
Xgr_peak bp_peak vcm out_peak nbias ncas vdda 0 gm_dd
Vout_peak out_peak vcm 0
Xgr_zero vcm vcm out_zero nbias ncas vdda 0 gm_dd
Vout_zero out_zero vcm 0

* 1 fF on every node and a transient from the operating point, because a plain .op of the closed servo is
* not trusted at slow_cold; 20 ms is eighty servo time constants. abstol at 1 fA, because the default 1 pA
* hid the 5 pA standing in MP at typ and slow_cold.
.options method=gear reltol=1e-4 cshunt=1e-15 abstol=1e-15
.control
set num_threads=1
save v(vs) v(x) v(vcm) i(Vout_peak) i(Vout_zero) @n.xrect.xmn.nsg13_lv_nmos[ids] @n.xrect.xmp.nsg13_lv_pmos[ids]
tran 10u 20m

let mn = abs(@n.xrect.xmn.nsg13_lv_nmos[ids])
let mp = abs(@n.xrect.xmp.nsg13_lv_pmos[ids])
let peak = abs(i(Vout_peak) - i(Vout_zero))

* MEANS OVER THE LAST 2 MS
let mn_mean = -1
let mp_mean = -1
let peak_mean = -1
let vs_mean = -1
meas tran mn_mean avg mn from=18m to=20m
meas tran mp_mean avg mp from=18m to=20m
meas tran peak_mean avg peak from=18m to=20m
meas tran vs_mean avg v(vs) from=18m to=20m
if mn_mean < 0 or mp_mean < 0 or vs_mean < 0
  echo "rect_standing: a mean over the settled window failed"
  quit 1
end
if peak_mean < 1p
  echo "rect_standing: Gr gives no current at the FS/128 peak"
  quit 1
end

let standing_ratio = (mn_mean + mp_mean)/peak_mean
let standing_mn_pa = mn_mean*1e12
let standing_mp_pa = mp_mean*1e12
let peak_pa = peak_mean*1e12
let servo_mv = (vs_mean - v(vcm)[0])*1e3
echo "standing_ratio = $&standing_ratio"
echo "standing_mn_pa = $&standing_mn_pa"
echo "standing_mp_pa = $&standing_mp_pa"
echo "peak_pa = $&peak_pa"
echo "servo_mv = $&servo_mv"
.endc
.end
