sleep: supply current in power-down, with the clock running
.include $ROOT/benches/stimulus.inc
.include $ROOT/spice/wake_ctl.sp
.include $ROOT/spice/lp1.sp
.include $ROOT/spice/bp2.sp
.include $ROOT/spice/channel.sp

* SUPPLY AND HOST, en held low
Vdd vdd 0 {vdd}
Xref iref_src vdd 0 ptat_ref
Viref iref_src iref 0
Xvcm vcm_src 0 host_vcm
Vvcm vcm_src vcm 0
Xclk clk 0 clock
Ren en 0 1k
Vrst rst_raw 0 {vdd}
Rrst rst_raw rst_n 1k
Xmic vcm in 0 mic

* CHANNEL AND SAMPLING LOADS
Xdut in vcm iref en rst_n clk env env_ref ready vdd 0 channel
Xload env 0 sample_load
Xload_ref env_ref 0 sample_load

* charge tolerance of 0.1 fC, as in startup, because the default stopped runs at the en edge
.options method=gear reltol=1e-4 chgtol=1e-16
.control
set num_threads=1
save i(vdd) i(viref) i(vvcm)
tran 2u 3m
meas tran idd avg i(vdd) from=2m to=3m
meas tran iref avg i(viref) from=2m to=3m
meas tran ivcm avg i(vvcm) from=2m to=3m
let idd_na = -idd*1e9
let iref_na = iref*1e9
let vcm_na = ivcm*1e9
echo "idd_na = $&idd_na"
echo "iref_na = $&iref_na"
echo "vcm_na = $&vcm_na"
.endc
.end
