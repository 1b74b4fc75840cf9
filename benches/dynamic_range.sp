dynamic_range: 1% THD input at 2 kHz over the input-referred noise
.include $ROOT/benches/stimulus.inc
.include $ROOT/spice/lp1.sp
.include $ROOT/spice/bp2.sp
.csparam tone = {tone_hz}

* SUPPLY, CONTROLS AND BIAS
Vdd vdd 0 {vdd}
Xref iref vdd 0 ptat_ref
Xvcm vcm 0 host_vcm
Rpdb pd_b vdd 10k
Rpd pd 0 10k
Rboost boost 0 10k
Rboostb boost_b vdd 10k
Xbias iref vdda nbias ncas pbias pcas pd_b pd boost boost_b vdd 0 bias

* SIGNAL PATH, loaded by the rectifier's Gr
Vsrc src vcm dc 0 ac 1 sin(0 10m {tone_hz})
Xmic src in 0 mic
Xlp in lp vcm pd nbias ncas vdda 0 lp1
Xbp lp bp vcm pd nbias ncas vdda 0 bp2
Xgr bp vs x nbias ncas vdda 0 gm_dd
Rvs vs vcm 1G
Vx x 0 0.8

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* NOISE, referred to the input by the gain at 2 kHz
noise v(bp) Vsrc dec 50 100 10k
setplot noise1
wrdata noise_spectrum.txt inoise_spectrum
ac lin 1 $&tone $&tone
let noise_in_uv = noise2.onoise_total/abs(v(bp))*1e6
echo "noise_in_uv = $&noise_in_uv"
echo "tone_hz = $&tone"

* THD AGAINST INPUT AMPLITUDE, up to 100 mV peak
foreach amplitude 10m 20m 30m 40m 50m 60m 70m 85m 100m
  alter @Vsrc[sin] = [ 0 $amplitude $&tone ]
  tran 1u 6m 3m
  let source = v(src) - v(vcm)
  let bp = v(bp) - v(vcm)
  wrdata thd_$amplitude source bp
end
.endc
.end
