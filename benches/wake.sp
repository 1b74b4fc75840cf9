wake: wake-up from power-down with a tone at half full scale, and active power
.include $ROOT/benches/stimulus.inc
.include $ROOT/spice/wake_ctl.sp
.include $ROOT/spice/lp1.sp
.include $ROOT/spice/bp2.sp
.include $ROOT/spice/channel.sp
.param enable_at = 1m
.param tone_stop = 9m
.param stop_at = 13m
.param state_start = {vcm_level}
.csparam enable_at = {enable_at}
.csparam tone_stop = {tone_stop}
.csparam stop_at = {stop_at}
.csparam supply = {vdd}

* SUPPLY AND HOST
Vdd vdd 0 {vdd}
Xref iref vdd 0 ptat_ref
Xvcm vcm 0 host_vcm
Xclk clk 0 clock
Ven en_raw 0 pwl(0 0 {enable_at} 0 {enable_at + 100n} {vdd})
Ren en_raw en 1k
Vrst rst_raw 0 {vdd}
Rrst rst_raw rst_n 1k

* TONE, on before the enable edge and off for the baseline
Btone src vcm V = {fs/2}*sin(2*pi*tone_hz*time)*u(tone_stop - time)
Xmic src in 0 mic

* STATE NODES AT THE START, at vcm unless a run sets them to a rail
.ic v(xdut.lp)={state_start} v(xdut.bp)={state_start} v(xdut.xbp.b)={state_start}
+ v(xdut.envc)={state_start} v(xdut.vs)={state_start}

* CHANNEL AND SAMPLING LOADS
Xdut in vcm iref en rst_n clk env env_ref ready vdd 0 channel
Xload env 0 sample_load
Xload_ref env_ref 0 sample_load

* charge tolerance of 0.1 fC, as in startup, because the default stopped runs at the en edge; 1 fF on every
* node, as in sleep, because the power-down operating point fails without it at ss, 1.32 V, 0 C with
* best-case passives
.options method=gear reltol=1e-4 chgtol=1e-16 cshunt=1e-15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(env) v(env_ref) v(ready) i(vdd)
save v(xdut.boost) v(xdut.vcm) v(xdut.lp) v(xdut.bp) v(xdut.xbp.b) v(xdut.envc) v(xdut.vs)
tran 2u $&stop_at
let active_from = tone_stop - 2m
meas tran idd avg i(vdd) from=$&active_from to=$&tone_stop
* the sequencer's share, from its routed netlist, is added by the post (benches/measure.py)
let analog_uw = -idd*supply*1e6
let envelope = v(env) - v(env_ref)
let ready = v(ready)
wrdata wake.txt envelope ready
echo "analog_uw = $&analog_uw"
echo "enable_s = $&enable_at"
echo "tone_stop_s = $&tone_stop"
echo "stop_s = $&stop_at"
echo "vdd_v = $&supply"

* CLAMPED NODES AT THE END OF BOOST, against the channel's own vcm behind its pin switch
* Sampled 1 us before boost falls through half the supply, because its edge kicks vcm by several millivolts
* through the clamps' overlap for some 100 ns.
let half = supply/2
let boost_end = -1
meas tran boost_end when v(xdut.boost)=$&half fall=1 from=$&enable_at
if boost_end <= enable_at
  echo "wake: boost never fell after the enable edge"
  quit 1
end
let sample_at = boost_end - 1u
let vcm_end = -1
let lp_end = -1
let bp_end = -1
let b_end = -1
let envc_end = -1
let vs_end = -1
meas tran vcm_end find v(xdut.vcm) at=$&sample_at
meas tran lp_end find v(xdut.lp) at=$&sample_at
meas tran bp_end find v(xdut.bp) at=$&sample_at
meas tran b_end find v(xdut.xbp.b) at=$&sample_at
meas tran envc_end find v(xdut.envc) at=$&sample_at
meas tran vs_end find v(xdut.vs) at=$&sample_at
if vcm_end < 0 or lp_end < 0 or bp_end < 0 or b_end < 0 or envc_end < 0 or vs_end < 0
  echo "wake: a node could not be read at the end of boost"
  quit 1
end
let boost_end_ms = (boost_end - enable_at)*1e3
let vcm_internal_mv = vcm_end*1e3
let clamp_error_lp_mv = (lp_end - vcm_end)*1e3
let clamp_error_bp_mv = (bp_end - vcm_end)*1e3
let clamp_error_b_mv = (b_end - vcm_end)*1e3
let clamp_error_envc_mv = (envc_end - vcm_end)*1e3
let clamp_error_vs_mv = (vs_end - vcm_end)*1e3
let clamp_error_max_mv = abs(clamp_error_lp_mv)
if abs(clamp_error_bp_mv) > clamp_error_max_mv
  let clamp_error_max_mv = abs(clamp_error_bp_mv)
end
if abs(clamp_error_b_mv) > clamp_error_max_mv
  let clamp_error_max_mv = abs(clamp_error_b_mv)
end
if abs(clamp_error_envc_mv) > clamp_error_max_mv
  let clamp_error_max_mv = abs(clamp_error_envc_mv)
end
if abs(clamp_error_vs_mv) > clamp_error_max_mv
  let clamp_error_max_mv = abs(clamp_error_vs_mv)
end
echo "boost_end_ms = $&boost_end_ms"
echo "vcm_internal_mv = $&vcm_internal_mv"
echo "clamp_error_lp_mv = $&clamp_error_lp_mv"
echo "clamp_error_bp_mv = $&clamp_error_bp_mv"
echo "clamp_error_b_mv = $&clamp_error_b_mv"
echo "clamp_error_envc_mv = $&clamp_error_envc_mv"
echo "clamp_error_vs_mv = $&clamp_error_vs_mv"
echo "clamp_error_max_mv = $&clamp_error_max_mv"
.endc
.end
