levels: envelope of the whole channel for a 2 kHz tone stepped up from FS/128 to FS/2 and down again
.include $ROOT/benches/stimulus.inc
.include $ROOT/spice/wake_ctl.sp
.include $ROOT/spice/lp1.sp
.include $ROOT/spice/bp2.sp
.include $ROOT/spice/channel.sp
.param enable_at = 0.1m
.param first_end = 5m
.param segment = 4m
.param segment_count = 8
.csparam first_end = {first_end}
.csparam segment = {segment}
.csparam segment_count = {segment_count}
.csparam stop_at = {first_end + (segment_count - 1)*segment}

* SUPPLY AND HOST
Vdd vdd 0 {vdd}
Xref iref vdd 0 ptat_ref
Xvcm vcm 0 host_vcm
Xclk clk 0 clock
Ven en_raw 0 pwl(0 0 {enable_at} 0 {enable_at + 100n} {vdd})
Ren en_raw en 1k
Vrst rst_raw 0 {vdd}
Rrst rst_raw rst_n 1k

* TONES: silent, then 2 kHz at FS/128, FS/32, FS/8, FS/2, FS/8, FS/32 and FS/128
.param t1 = {first_end}
.param t2 = {first_end + segment}
.param t3 = {first_end + 2*segment}
.param t4 = {first_end + 3*segment}
.param t5 = {first_end + 4*segment}
.param t6 = {first_end + 5*segment}
.param t7 = {first_end + 6*segment}
Btone src vcm V = sin(2*pi*tone_hz*time)*({fs/128}*u(time - t1)*u(t2 - time)
+ + {fs/32}*u(time - t2)*u(t3 - time)
+ + {fs/8}*u(time - t3)*u(t4 - time)
+ + {fs/2}*u(time - t4)*u(t5 - time)
+ + {fs/8}*u(time - t5)*u(t6 - time)
+ + {fs/32}*u(time - t6)*u(t7 - time)
+ + {fs/128}*u(time - t7))
Xmic src in 0 mic

* CHANNEL AND SAMPLING LOADS
Xdut in vcm iref en rst_n clk env env_ref ready vdd 0 channel
Xload env 0 sample_load
Xload_ref env_ref 0 sample_load

* charge tolerance of 0.1 fC, as in startup, because the default stopped runs at the en edge; 1 fF on every
* node, as in sleep, because the power-down operating point fails without it at tt, 1.32 V, 0 C and at ss, 1.32 V,
* 0 C with best-case passives
.options method=gear reltol=1e-4 chgtol=1e-16 cshunt=1e-15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(env) v(env_ref)
tran 2u $&stop_at
let envelope = v(env) - v(env_ref)
wrdata levels.txt envelope
echo "first_segment_end_s = $&first_end"
echo "segment_s = $&segment"
echo "segment_count = $&segment_count"
.endc
.end
