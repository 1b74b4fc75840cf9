channel: envelope of the whole channel for tones in and out of its band
.include $ROOT/benches/stimulus.inc
.include $ROOT/spice/wake_ctl.sp
.include $ROOT/spice/lp1.sp
.include $ROOT/spice/bp2.sp
.include $ROOT/spice/channel.sp
.param enable_at = 0.1m
.param first_end = 5m
.param segment = 3m
.param off_band = 1
.csparam first_end = {first_end}
.csparam segment = {segment}
.csparam off_band = {off_band}

* SUPPLY AND HOST
Vdd vdd 0 {vdd}
Xref iref vdd 0 ptat_ref
Xvcm vcm 0 host_vcm
Xclk clk 0 clock
Ven en_raw 0 pwl(0 0 {enable_at} 0 {enable_at + 100n} {vdd})
Ren en_raw en 1k
Vrst rst_raw 0 {vdd}
Rrst rst_raw rst_n 1k

* TONES: silent, 2 kHz at FS/20 and FS/2, 500 Hz and 8 kHz at FS/2
* The run stops after the 2 kHz tones when off_band is 0, for rows that read no selectivity.
.param t1 = {first_end}
.param t2 = {first_end + segment}
.param t3 = {first_end + 2*segment}
.param t4 = {first_end + 3*segment}
Btone src vcm V = {fs/20}*sin(2*pi*tone_hz*time)*u(time - t1)*u(t2 - time)
+ + {fs/2}*sin(2*pi*tone_hz*time)*u(time - t2)*u(t3 - time)
+ + {fs/2}*sin(2*pi*500*time)*u(time - t3)*u(t4 - time)
+ + {fs/2}*sin(2*pi*8k*time)*u(time - t4)
Xmic src in 0 mic

* CHANNEL AND SAMPLING LOADS
Xdut in vcm iref en rst_n clk env env_ref ready vdd 0 channel
Xload env 0 sample_load
Xload_ref env_ref 0 sample_load

* charge tolerance of 0.1 fC, as in startup, because one mismatch sample stopped at the en edge with the default
.options method=gear reltol=1e-4 chgtol=1e-16
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(env) v(env_ref) v(vcm) v(xdut.bp) v(xdut.vs)
let segment_count = 3 + 2*off_band
let stop_at = first_end + (segment_count - 1)*segment
tran 2u $&stop_at
let silent_from = first_end - 1m
meas tran bp_offset avg v(xdut.bp) from=$&silent_from to=$&first_end
meas tran vcm_level avg v(vcm) from=$&silent_from to=$&first_end
meas tran servo_error avg v(xdut.vs) from=$&silent_from to=$&first_end
let bp_offset_mv = (bp_offset - vcm_level)*1000
let bp_minus_vs_mv = (bp_offset - servo_error)*1000
let envelope = v(env) - v(env_ref)
wrdata channel.txt envelope
echo "bp_offset_mv = $&bp_offset_mv"
echo "bp_minus_vs_mv = $&bp_minus_vs_mv"
echo "first_segment_end_s = $&first_end"
echo "segment_s = $&segment"
echo "segment_count = $&segment_count"
.endc
.end
