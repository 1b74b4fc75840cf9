sleep: supply current in power-down, with the clock running
.include $ROOT/benches/stimulus.inc
.include $ROOT/spice/wake_ctl.sp
.include $ROOT/spice/lp1.sp
.include $ROOT/spice/bp2.sp
.include $ROOT/spice/channel.sp

* SUPPLY AND HOST, en held low; each host pin through its own ammeter
Vdd vdd 0 {vdd}
Xref iref_src vdd 0 ptat_ref
Viref iref_src iref 0
Xvcm vcm_src 0 host_vcm
Vvcm vcm_src vcm 0
Xclk clk_src 0 clock
Vclk clk_src clk 0
Ren en_src 0 1k
Ven en_src en 0
Vrst rst_raw 0 {vdd}
Rrst rst_raw rst_src 1k
Vrst_n rst_src rst_n 0

* The microphone hangs on the host's vcm ahead of the vcm ammeter, so that in is counted apart.
Xmic vcm_src mic_out 0 mic
Vin mic_out in 0

* CHANNEL AND SAMPLING LOADS
Xdut in vcm iref en rst_n clk env env_ref ready vdd 0 channel
Xload env 0 sample_load
Xload_ref env_ref 0 sample_load

* charge tolerance of 0.1 fC, as in startup, because the default stopped runs at the en edge; 1 fF on every
* node, because without it the operating point still fails at tt, 1.32 V, 0 C (the other eleven crossings find
* theirs by gmin or source stepping since the cut supplies have their pull-downs)
.options method=gear reltol=1e-4 chgtol=1e-16 cshunt=1e-15
.control
set num_threads=1
save i(vdd) i(viref) i(vvcm) i(vin) i(vclk) i(ven) i(vrst_n)
tran 2u 3m

* Averages over 32 whole clock periods, from the clock's 66th rising edge, so that the charge of the clock
* edges cancels in every pin.
let period = 30.5176u
let from = 10u + 65*period
let to = from + 32*period

* meas avg reads a window past the end of the run as zero
if time[length(time) - 1] < to
  echo "sleep: the run stopped before the end of its window"
  quit 1
end
let idd = 1
let iref = 1
let ivcm = 1
let iin = 1
let iclk = 1
let ien = 1
let irst = 1
meas tran idd avg i(vdd) from=$&from to=$&to
meas tran iref avg i(viref) from=$&from to=$&to
meas tran ivcm avg i(vvcm) from=$&from to=$&to
meas tran iin avg i(vin) from=$&from to=$&to
meas tran iclk avg i(vclk) from=$&from to=$&to
meas tran ien avg i(ven) from=$&from to=$&to
meas tran irst avg i(vrst_n) from=$&from to=$&to
if idd = 1 or iref = 1 or ivcm = 1 or iin = 1 or iclk = 1 or ien = 1 or irst = 1
  echo "sleep: an average current could not be measured"
  quit 1
end

* CURRENTS INTO THE CHANNEL
let idd_na = -idd*1e9
let iref_na = iref*1e9
let vcm_na = ivcm*1e9
let in_na = iin*1e9
let clk_na = iclk*1e9
let en_na = ien*1e9
let rst_n_na = irst*1e9
let host_na = idd_na + vcm_na + in_na + clk_na + en_na + rst_n_na
echo "idd_na = $&idd_na"
echo "iref_na = $&iref_na"
echo "vcm_na = $&vcm_na"
echo "in_na = $&in_na"
echo "clk_na = $&clk_na"
echo "en_na = $&en_na"
echo "rst_n_na = $&rst_n_na"
echo "host_na = $&host_na"
.endc
.end
