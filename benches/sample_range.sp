sample_range: one sample's envelope dynamic range, as a host reads env - env_ref once a frame
.include $ROOT/benches/stimulus.inc
.include $ROOT/spice/lp1.sp
.include $ROOT/spice/bp2.sp
.csparam tone = {tone_hz}

* SUPPLY, CONTROLS AND BIAS
* The transients wake the channel as the sequencer does: power-down until 50 us, boost for two clock periods,
* ready at 83. The DC values are those after ready, which the operating point of the noise analysis takes.
Vdd vdd 0 {vdd}
Xref iref vdd 0 ptat_ref
Xvcm vcm_pin 0 host_vcm
Vpd pd 0 dc 0 pwl(0 {vdd} 50u {vdd} 50.02u 0)
Vpdb pd_b 0 dc {vdd} pwl(0 0 50u 0 50.02u {vdd})
Vboost boost 0 dc 0 pwl(0 0 50u 0 50.02u {vdd} 111u {vdd} 111.02u 0)
Vboostb boost_b 0 dc {vdd} pwl(0 {vdd} 50u {vdd} 50.02u 0 111u 0 111.02u {vdd})
Vready_b ready_b 0 dc 0 pwl(0 {vdd} 2.58m {vdd} 2.58002m 0)
Xbias iref vdda nbias ncas pbias pcas pd_b pd boost boost_b vdd 0 bias

* HOST PINS, through the channel's own pin switches
Xvcm_switch vcm_pin vcm pd vdd 0 pin_switch
Xin_switch in_pin in pd vdd 0 pin_switch

* SIGNAL PATH AND ENVELOPE, joined as in the channel
Vsrc src vcm_pin dc 0 ac 1 sin(0 0 {tone_hz})
Xmic src in_pin 0 mic
Xlp in lp vcm boost nbias ncas vdda 0 lp1
Xbp lp bp vcm boost nbias ncas vdda 0 bp2
Xgr bp vs x nbias ncas vdda 0 gm_dd
Xgl vcm envc envc nbias vdda 0 leak
Xrect x vs envc vcm pd_b boost nbias ncas pbias pcas vdda 0 rect

* OUTPUTS, each on the host's 1 pF
Xfsupply vdd pd ready_b ncas vddf ncasf 0 follower_supply
Xfollower envc env nbias ncasf vddf 0 follower
Xreference vcm env_ref nbias ncasf vddf 0 follower
Xload_env env 0 sample_load
Xload_ref env_ref 0 sample_load

* START OF THE OPERATING POINT
* A plain .op is not the state that the channel settles to: the bias, which the sequencer's boost starts, also
* solves with no current, and in silence the rectifier's dead band leaves vs, the servo's capacitor, with a
* conductance near 1e-13 S, so that the Newton steps wander along it. The silent run below wakes the channel and
* settles; the circuit is then read again with its settled levels on the bias lines, vs and envc as a nodeset
* (alterparam), and vs held at its own level through 1 Tohm, which regularises that node, moves nothing by more
* than a femtoampere and adds under 1 uV rms of noise from 1 Hz. Before the reading it holds vs at vcm.
.param ns_nbias = 0
.param ns_ncas = 0
.param ns_pbias = 0
.param ns_pcas = 0
.param ns_vs = {vcm_level}
.param ns_envc = {vcm_level}
.nodeset v(nbias)={ns_nbias} v(ncas)={ns_ncas} v(pbias)={ns_pbias} v(pcas)={ns_pcas} v(vs)={ns_vs} v(envc)={ns_envc}
Vhold_vs hold_vs 0 {ns_vs}
Rhold_vs hold_vs vs 1T
.csparam supply = {vdd}

.options method=gear reltol=1e-4 itl1=1000
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* SILENT LEVEL: 20 ms after the wake is eighty servo time constants and sixty envelope time constants
tran 10u 20m
let out = v(env) - v(env_ref)
let silent = -1
meas tran silent avg out from=18m to=20m
if silent = -1
  echo "sample_range: the silent run did not settle"
  quit 1
end
let silent_mv = silent*1e3
echo "silent_mv = $&silent_mv"

* The circuit is read again with the settled levels as its nodeset, and then held at the state after ready.
foreach node nbias ncas pbias pcas vs envc
  let level = v($node)[length(v($node)) - 1]
  alterparam ns_$node = $&level
end
reset
alter @Vpd[pwl] = [ 0 0 1 0 ]
alter @Vpdb[pwl] = [ 0 $&supply 1 $&supply ]
alter @Vboost[pwl] = [ 0 0 1 0 ]
alter @Vboostb[pwl] = [ 0 $&supply 1 $&supply ]
alter @Vready_b[pwl] = [ 0 0 1 0 ]

* NOISE OF ONE SAMPLE: env - env_ref with both loads, at the settled operating point
op
let env_op = (v(env) - v(env_ref))*1e3
echo "op_silent_mv = $&env_op"
let nbias_op = v(nbias)*1e3
echo "op_nbias_mv = $&nbias_op"
echo "tone_hz = $&tone"
noise v(env, env_ref) Vsrc dec 20 1 100Meg
setplot noise1
wrdata sample_noise_spectrum.txt onoise_spectrum
setplot noise2
let noise_uv = onoise_total*1e6
echo "noise_uv = $&noise_uv"

* RISE AND DISTORTION AGAINST THE INPUT
* Five amplitudes that bracket the 1% THD input at every corner (44 to 54 mV at slow_cold over mismatch); the
* post takes the THD of bp and the rise of env - env_ref from each, and interpolates both to 1%. Each run settles
* for 5 ms (fourteen envelope time constants) and keeps its last 2 ms, four periods for the spectrum and eight
* of the ripple for the mean.
let step_s = 1/(256*tone)
set grid_step = "$&step_s"
set frequency = "$&tone"
foreach amplitude 30m 45m 60m 75m 90m
  alter @Vsrc[sin] = [ 0 $amplitude $frequency ]
  tran $grid_step 7m 4.9m 1u
  let source = v(src) - v(vcm_pin)
  let bp = v(bp) - v(vcm)
  let out = v(env) - v(env_ref)
  wrdata rise_$amplitude source bp out
end
.endc
.end
