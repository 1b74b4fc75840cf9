sampler: env and env_ref sampled onto 1 pF, against the same channel with continuous loads
.include $ROOT/benches/stimulus.inc
.include $ROOT/spice/wake_ctl.sp
.include $ROOT/spice/lp1.sp
.include $ROOT/spice/bp2.sp
.include $ROOT/spice/channel.sp
.param enable_at = 0.1m
.param first_sample = 3m
.param period = 1m
.param samples = 5
.param window = 10u
.param tone_start = 4.1m
.param reset_high = 0
* The post runs this deck again with continuous = 1, which holds both switches closed and never resets, because
* one ngspice run holds a single Icarus sequencer and so a single channel.
.param continuous = 0
.csparam stop_at = {first_sample + (samples - 1)*period + 120u}
.csparam first_sample = {first_sample}
.csparam period = {period}
.csparam samples = {samples}
.csparam window = {window}
.csparam tone_start = {tone_start}
.csparam reset_level = {reset_high*vdd}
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

* TONE: silent, then 2 kHz at FS/2
Btone src vcm V = {fs/2}*sin(2*pi*tone_hz*(time - tone_start))*u(time - tone_start)
Xmic src in 0 mic

* CHANNEL
Xdut in vcm iref en rst_n clk env env_ref ready vdd 0 channel

* ACCELERATOR'S SAMPLER
* Transmission gates of minimum length into 1 pF. The capacitor is reset 5 us after each window closes
* and holds the reset level until the next window, as a conversion would leave it.
.subckt sampler in hold track track_b reset reset_b level vdd vss
XMtn in track hold vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMtp in track_b hold vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMrn level reset hold vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMrp level reset_b hold vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XC hold vss cap_cmim w=25.8u l=25.8u m=1
.ends
.param edge = 20n
.param reset_at = {first_sample - period + window + 5u}
.param sampling = {(1 - continuous)*vdd}
Vtrack track 0 pulse({vdd - sampling} {vdd} {first_sample} {edge} {edge} {window - edge} {period})
Vtrack_b track_b 0 pulse({sampling} 0 {first_sample} {edge} {edge} {window - edge} {period})
Vreset reset 0 pulse(0 {sampling} {reset_at} {edge} {edge} 5u {period})
Vreset_b reset_b 0 pulse({vdd} {vdd - sampling} {reset_at} {edge} {edge} 5u {period})
Vlevel level 0 {reset_high*vdd}
Xsample env hold track track_b reset reset_b level vdd 0 sampler
Xsample_ref env_ref hold_ref track track_b reset reset_b level vdd 0 sampler

* charge tolerance of 0.1 fC, as in startup, because the default stopped runs at the en edge; 1 fF on every
* node, as in sleep, because the power-down operating point fails without it at ss, 1.32 V, 0 C and at
* tt, 1.08 V, 0 C
.options method=gear reltol=1e-4 chgtol=1e-16 cshunt=1e-15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(hold) v(hold_ref) v(env) v(env_ref) v(xdut.vdda) v(xdut.ncas) v(ready)
tran 2u $&stop_at
let held = v(hold) - v(hold_ref)
let direct = v(env) - v(env_ref)
let vdda = v(xdut.vdda)
let ncas = v(xdut.ncas)
let ready = v(ready)
wrdata sampler.txt held direct vdda ncas ready
echo "first_sample_s = $&first_sample"
echo "sample_period_s = $&period"
echo "sample_count = $&samples"
echo "window_s = $&window"
echo "tone_start_s = $&tone_start"
echo "reset_level_v = $&reset_level"
echo "vdd_v = $&supply"
.endc
.end
