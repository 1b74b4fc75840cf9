startup: bias settling and ready after a supply ramp with en high, and after enable from power-down
.include $ROOT/benches/stimulus.inc
.include $ROOT/spice/wake_ctl.sp
.include $ROOT/spice/lp1.sp
.include $ROOT/spice/bp2.sp
.include $ROOT/spice/channel.sp
.param ramp = 100u
.param sleep_at = 3m
.param enable_at = 4m
.param stop_at = 7m
.csparam sleep_at = {sleep_at}
.csparam enable_at = {enable_at}
.csparam stop_at = {stop_at}
.csparam vdd_level = {vdd}

* SUPPLY RAMP AND HOST; en follows the supply, drops at sleep_at and returns at enable_at
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Xref iref vdd 0 ptat_ref
Xvcm vcm 0 host_vcm
Xclk clk 0 clock
Ven en_raw 0 pwl(0 0 {ramp} {vdd} {sleep_at} {vdd} {sleep_at + 100n} 0 {enable_at} 0
+ {enable_at + 100n} {vdd})
Ren en_raw en 1k
Rrst vdd rst_n 1k
Xmic vcm in 0 mic

* CHANNEL AND SAMPLING LOADS
Xdut in vcm iref en rst_n clk env env_ref ready vdd 0 channel
Xload env 0 sample_load
Xload_ref env_ref 0 sample_load

* seq_hold starts discharged, as the supply does
.ic v(xdut.xctl.xhold.q)=0 v(xdut.xctl.xhold.q_b)=0 v(xdut.xctl.xhold.por)=0

* charge tolerance of 0.1 fC, because the default 10 fC is the whole charge of a small node here, and the
* step control then failed at the en edge. KLU, because Sparse 1.3 stopped the ramp with 'timestep too small'
* where the power-on clear switches at some crossings; the deck has no .noise, which KLU breaks.
.options method=gear reltol=1e-4 chgtol=1e-16 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.nbias) v(xdut.pbias) v(xdut.vdda) i(vdd) v(ready) v(xdut.boost)
tran 1u $&stop_at
let nbias = v(xdut.nbias)
let pbias = v(xdut.vdda) - v(xdut.pbias)
let supply = -i(vdd)
let ready = v(ready)
let boost = v(xdut.boost)
wrdata startup.txt nbias pbias supply ready boost
echo "sleep_start_s = $&sleep_at"
echo "enable_s = $&enable_at"
echo "stop_s = $&stop_at"
echo "vdd_v = $&vdd_level"
.endc
.end
