seq_start: wake_ctl with its supply stepped up, en and rst_n high and seq_hold set at the start
.include $ROOT/benches/stimulus.inc
.include $ROOT/spice/wake_ctl.sp
.param stop_at = 3m
.csparam stop_at = {stop_at}
.csparam vdd_level = {vdd}

* SUPPLY AND HOST
Vdd vdd 0 {vdd}
Xclk clk 0 clock
Ren vdd en 1k
Rrst vdd rst_n 1k

* SEQUENCER AND ITS LOADS, the gates of bias, lp1, bp2 and rect on pd_b, pd, boost and boost_b
Xctl en rst_n clk pd_b pd boost boost_b ready ready_b vdd 0 wake_ctl vhigh={vdd}
Cpd_b pd_b 0 100f
Cpd pd 0 100f
Cboost boost 0 300f
Cboost_b boost_b 0 300f
Cready ready 0 100f

* STATE AT THE START
* The latch and the power-on clear's inverters agree with a set latch, and only the clear's capacitor is empty,
* as after a supply step that left the latch set.
.ic v(xctl.xhold.q)={vdd} v(xctl.xhold.q_b)=0 v(xctl.xhold.por)=0 v(xctl.xhold.por_b)=0 v(xctl.xhold.por_ok)={vdd}
+ v(xctl.vddl)=0 v(xctl.en_core)=0 v(xctl.xpower.delay)=0 v(xctl.xpower.delay_b)=0

.options method=gear reltol=1e-4 chgtol=1e-16
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ready) v(boost) v(pd_b)
* The first step is 0.1 ns, so that the clear's race after the step (its first inverter against the keeper,
* a few ns) is resolved; steps of 0.1 us settled it on either side from corner to corner.
tran 1n $&stop_at 0 1u
let ready = v(ready)
let boost = v(boost)
wrdata seq_start.txt ready boost
echo "stop_s = $&stop_at"
echo "vdd_v = $&vdd_level"
.endc
.end
