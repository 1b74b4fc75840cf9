channel_ac: band-pass centre frequency and pole quality
.include $ROOT/benches/stimulus.inc
.include $ROOT/spice/lp1.sp
.include $ROOT/spice/bp2.sp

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
Vsrc src vcm_pin dc 0 ac 1
Xmic src in_pin 0 mic
Xlp in lp vcm pd nbias ncas vdda 0 lp1
Xbp lp bp vcm pd nbias ncas vdda 0 bp2
Xgr bp vs x nbias ncas vdda 0 gm_dd
Rvs vs vcm 1G
Vx x 0 0.8

.control
set num_threads=1
ac dec 200 200 20k
let h = abs(v(bp))
let hb = abs(v(bp)/v(lp))
let f = real(frequency)
set wr_singlescale
set wr_vecnames
wrdata channel_ac.txt h hb

* peak of in to bp
let k = 0
let kpk = 0
while k < length(h)
  if h[k] > h[kpk]
    let kpk = k
  end
  let k = k + 1
end
if kpk = 0 or kpk = length(h) - 1
  echo "channel_ac: no peak inside the sweep"
  quit 1
end
* parabola through the three points around the peak, in dB against log f
let ya = db(h[kpk-1])
let yb = db(h[kpk])
let yc = db(h[kpk+1])
let shift = 0.5*(ya - yc)/(ya - 2*yb + yc)
let f0_hz = f[kpk]*(f[kpk+1]/f[kpk])^shift

* band-pass section alone: peak over -3 dB width
let k = 0
let kb = 0
while k < length(hb)
  if hb[k] > hb[kb]
    let kb = k
  end
  let k = k + 1
end
let edge = hb[kb]/sqrt(2)
let k = kb
while k > 0 and hb[k] > edge
  let k = k - 1
end
if k = 0
  echo "channel_ac: no lower -3 dB point"
  quit 1
end
let flo = f[k] + (f[k+1] - f[k])*(edge - hb[k])/(hb[k+1] - hb[k])
let k = kb
while k < length(hb) - 1 and hb[k] > edge
  let k = k + 1
end
if k = length(hb) - 1
  echo "channel_ac: no upper -3 dB point"
  quit 1
end
let fhi = f[k-1] + (f[k] - f[k-1])*(hb[k-1] - edge)/(hb[k-1] - hb[k])
let bp_q = f[kb]/(fhi - flo)
let gain_pk = h[kpk]
echo "f0_hz = $&f0_hz"
echo "bp_q = $&bp_q"
echo "peak_gain = $&gain_pk"
.endc
.end
