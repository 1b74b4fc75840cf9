rect_loop: loop gain of the rectifier's amplifier that holds x, on the channel as drawn, silent and conducting
.include $ROOT/benches/stimulus.inc
.include $ROOT/spice/lp1.sp
.include $ROOT/spice/bp2.sp
.csparam fs_peak = {fs}

* SUPPLY, HOST AND CONTROLS
* The controls come through the channel's three dig_buf buffers from the levels that the sequencer gives: power-
* down until 50 us, boost for two clock periods, ready at 83. The DC values are those after ready.
Vdd vdd 0 {vdd}
Xref iref vdd 0 ptat_ref
Xvcm vcm_pin 0 host_vcm
Xmic vcm_pin in_pin 0 mic
Ven en 0 {vdd}
Vpd_b_in pd_b_in 0 dc {vdd} pwl(0 0 50u 0 50.02u {vdd})
Vboost_in boost_in 0 dc 0 pwl(0 0 50u 0 50.02u {vdd} 111u {vdd} 111.02u 0)
Vready_in ready_in 0 dc {vdd} pwl(0 0 2.58m 0 2.58002m {vdd})
Xpd_b pd_b_in en pd_b pd vdd 0 dig_buf
Xboost boost_in en boost boost_b vdd 0 dig_buf
Xready ready_in en ready ready_b vdd 0 dig_buf

* CHANNEL, its blocks joined as in spice/channel.sp (tests/test_loop.py compares them)
Xbias iref vdda nbias ncas pbias pcas pd_b pd boost boost_b vdd 0 bias
Xvcm_switch vcm_pin vcm pd vdd 0 pin_switch
Xin_switch in_pin in pd vdd 0 pin_switch
Xlp in lp vcm boost nbias ncas vdda 0 lp1
Xbp lp bp vcm boost nbias ncas vdda 0 bp2
Xgr bp vs x nbias ncas vdda 0 gm_dd
Xgl vcm envc envc nbias vdda 0 leak
Xrect x vs envc vcm_rect pd_b boost nbias ncas pbias pcas vdda 0 rect
Xfsupply vdd pd ready_b ncas vddf ncasf 0 follower_supply
Xfollower envc env nbias ncasf vddf 0 follower
Xreference vcm env_ref nbias ncasf vddf 0 follower
Xload_env env 0 sample_load
Xload_ref env_ref 0 sample_load

* INJECTION
* The amplifier senses x against the rect's vcm pin, which reaches only its input gate and the sources of the
* two clamps, off after boost. A voltage in series with that pin is Middlebrook's injection at a node of
* infinite impedance, and T = v(x)/(v(vcm_rect) - v(x)) is the loop gain with every other loop closed: the
* servo through vs and Gr, the bias, the leak and the loads as drawn.
Vinj vcm_rect vcm dc 0 ac 1

* STATE OF THE SERVO
* Silent, vs is free: Rhold at 1 Tohm only regularises its operating point (sample_range gives the reason) and
* adds a pole near 6 mHz. A conducting state is an instant of a tone, over which the servo holds vs at its mean:
* Rhold at 1 ohm then sets vs for DC through Lhold, whose 1e12 H is open from 10 mHz up, so that vs and the
* servo stay free for the AC.
.param hold_level = {vcm_level}
.param hold_r = 1T
Vhold hold 0 {hold_level}
Rhold hold hold_l {hold_r}
Lhold hold_l vs 1e12

* START OF THE OPERATING POINT
* Each state is read from the levels that the silent run settled to as its nodeset, with vs at the level that it
* is held at. x takes none: nearly floating in silence, a nodeset there led .op at slow_cold to the bias's dead
* state.
.param ns_nbias = 0
.param ns_ncas = 0
.param ns_pbias = 0
.param ns_pcas = 0
.param ns_vs = {vcm_level}
.param ns_envc = {vcm_level}
.param ns_vdda = {vdd}
.param ns_vddf = {vdd}
.param ns_ncasf = 0
.param ns_pd_b = {vdd}
.param ns_pd = 0
.param ns_boost = 0
.param ns_boost_b = {vdd}
.param ns_ready_b = 0
.param ns_lp = {vcm_level}
.param ns_bp = {vcm_level}
.nodeset v(nbias)={ns_nbias} v(ncas)={ns_ncas} v(pbias)={ns_pbias} v(pcas)={ns_pcas} v(vs)={ns_vs} v(envc)={ns_envc}
+ v(vdda)={ns_vdda} v(vddf)={ns_vddf} v(ncasf)={ns_ncasf} v(pd_b)={ns_pd_b} v(pd)={ns_pd} v(boost)={ns_boost}
+ v(boost_b)={ns_boost_b} v(ready_b)={ns_ready_b} v(lp)={ns_lp} v(bp)={ns_bp}

* rshunt puts 1e17 ohm from every node to ground, some 6e-18 A at 0.6 V: without it .op failed in the FS/256
* states at slow_cold, where the idle half's nodes carry 1e-19 A. At 1e15 and 1e16 ohm the silent point at
* slow_cold moved 1.8 to 2.4 mV of vs away from the point that the transient settles to.
.options method=gear reltol=1e-4 itl1=1000 rshunt=1e17
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* SETTLED SILENCE: 20 ms after the wake is some 28 servo time constants
save v(vs) v(x) v(envc) v(nbias) v(ncas) v(pbias) v(pcas) v(bp) v(vcm) v(vcm_rect) v(vdda) v(vddf) v(ncasf)
save v(pd_b) v(pd) v(boost) v(boost_b) v(ready_b) v(lp)
tran 10u 20m
foreach node nbias ncas pbias pcas envc vdda vddf ncasf pd_b pd boost boost_b ready_b lp bp
  let level = v($node)[length(v($node)) - 1]
  alterparam ns_$node = $&level
end
let vs_last = v(vs)[length(v(vs)) - 1]
set vs_settled = "$&vs_last"

* STATES: Gr's input at 0, then a fraction of the FS peak either way, as bp - vs
foreach code 0 1 2 3 4 5 6
  set state = silent
  let fraction = 0
  if $code = 1
    set state = sourcing
    let fraction = 1
  end
  if $code = 2
    set state = sinking
    let fraction = -1
  end
  if $code = 3
    set state = sourcing_sixteenth
    let fraction = 1/16
  end
  if $code = 4
    set state = sinking_sixteenth
    let fraction = -1/16
  end
  if $code = 5
    set state = sourcing_256th
    let fraction = 1/256
  end
  if $code = 6
    set state = sinking_256th
    let fraction = -1/256
  end
  let hold = $vs_settled - fraction*fs_peak
  alterparam ns_vs = $&hold
  alterparam hold_level = $&hold
  if $code = 0
    alterparam hold_r = 1e12
  else
    alterparam hold_r = 1
  end
  reset
  op
  let xoff = (v(x) - v(vcm))*1e3
  let drive = (v(bp) - v(vs))*1e3
  let mn = @n.xrect.xmn.nsg13_lv_nmos[ids]
  let mp = @n.xrect.xmp.nsg13_lv_pmos[ids]
  echo "$state: x - vcm = $&xoff mV, bp - vs = $&drive mV, MN $&mn A, MP $&mp A"
  echo "x_offset_{$state}_mv = $&xoff"
  echo "drive_{$state}_mv = $&drive"
  echo "steering_mn_{$state}_a = $&mn"
  echo "steering_mp_{$state}_a = $&mp"
  ac dec 40 10 100meg
  let loop = v(x)/(v(vcm_rect) - v(x))
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata loop_$state loop_re loop_im
  destroy all
end
.endc
.end
