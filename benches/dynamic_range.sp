dynamic_range: 1% THD input at 2 kHz over the input-referred noise
.include $ROOT/benches/stimulus.inc
.include $ROOT/spice/lp1.sp
.include $ROOT/spice/bp2.sp
.csparam tone = {tone_hz}

* SUPPLY, CONTROLS AND BIAS
Vdd vdd 0 {vdd}
Xref iref vdd 0 ptat_ref
Xvcm vcm_pin 0 host_vcm
Rpdb pd_b vdd 10k
Rpd pd 0 10k
Rboost boost 0 10k
Rboostb boost_b vdd 10k
Xbias iref vdda nbias ncas pbias pcas pd_b pd boost boost_b vdd 0 bias

* HOST PINS, through the channel's own pin switches
Xvcm_switch vcm_pin vcm pd vdd 0 pin_switch
Xin_switch in_pin in pd vdd 0 pin_switch

* SIGNAL PATH, loaded by the rectifier's Gr
Vsrc src vcm_pin dc 0 ac 1 sin(0 10m {tone_hz})
Xmic src in_pin 0 mic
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
* The search starts at FS and steps up, or down from FS where FS already reaches 1%, and stops at the first
* amplitude past 1%; the post interpolates between the last two. Each run settles for 1.5 ms (eight time
* constants of the band-pass) and keeps four periods on a grid of 256 points a period, on which the THD below
* is the post's own. The run keeps an eighth of a period before the window, because ngspice saves its first
* point a little after the start of the saved span. Plots change with every run, so the search keeps its state in
* shell variables.
let step_s = 1/(256*tone)
let saved_s = 1.5m - 32*step_s
let stop_s = 1.5m + 4/tone
set grid_step = "$&step_s"
set saved = "$&saved_s"
set stop = "$&stop_s"
set frequency = "$&tone"
set first_point = 32
set last_point = 1055
set going_down = 0
set done = 0
foreach amplitude 40m 50m 60m 70m 85m 100m 30m 20m 10m
  let amplitude_v = $amplitude
  let upward = amplitude_v >= 40m
  set upward = "$&upward"
  set wanted = 0
  if $upward = 1
    if $going_down = 0
      set wanted = 1
    end
  else
    if $going_down = 1
      set wanted = 1
    end
  end
  if $done = 0
    if $wanted = 1
      alter @Vsrc[sin] = [ 0 $amplitude $frequency ]
      tran $grid_step $stop $saved 1u
      let source = v(src) - v(vcm_pin)
      let bp = v(bp) - v(vcm)
      wrdata thd_$amplitude source bp
      linearize bp
      let y = bp[$first_point,$last_point]
      let t = time[$first_point,$last_point]
      let fundamental = 2*sqrt(mean(y*sin(2*pi*$frequency*t))^2 + mean(y*cos(2*pi*$frequency*t))^2)
      let distortion_power = 0
      let k = 2
      while k <= 9
        let harmonic = 2*sqrt(mean(y*sin(2*pi*k*$frequency*t))^2 + mean(y*cos(2*pi*k*$frequency*t))^2)
        let distortion_power = distortion_power + harmonic^2
        let k = k + 1
      end
      let distortion = sqrt(distortion_power)/fundamental
      let over = distortion >= 0.01
      set over = "$&over"
      echo "thd at $amplitude = $&distortion"
      if $upward = 1
        if $over = 1
          if $amplitude = 40m
            set going_down = 1
          else
            set done = 1
          end
        end
      else
        if $over = 0
          set done = 1
        end
      end
    end
  end
end
.endc
.end
