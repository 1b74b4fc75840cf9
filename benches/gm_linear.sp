gm_linear: transconductance of gm_dd against the differential input
.include $ROOT/benches/stimulus.inc

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xref iref vdd 0 ptat_ref
Xvcm vcm 0 host_vcm
Vpdb pd_b 0 {vdd}
Vpd pd 0 0
Vboost boost 0 0
Vboostb boost_b 0 {vdd}
Xbias iref vdda nbias ncas pbias pcas pd_b pd boost boost_b vdd 0 bias

* DUT, output held at vcm
Vdiff diff 0 dc 0 ac 1
Binp inp 0 V = v(vcm) + v(diff)/2
Binn inn 0 V = v(vcm) - v(diff)/2
Vout out vcm 0
Xdut inp inn out nbias ncas vdda 0 gm_dd

.control
set num_threads=1
let vstep = 0.5m
let vmax = 60m
let npts = 2*vmax/vstep + 1
let vd = vector(npts)*vstep - vmax
let gm = vector(npts)
let k = 0
while k < npts
  alter Vdiff dc = vd[k]
  ac lin 1 1 1
  let gm[k] = real(i(Vout))
  let k = k + 1
end
let k0 = (npts - 1)/2
let gm0 = gm[k0]
let dev = abs(gm/gm0 - 1)

* upper edge, interpolated to the 1% crossing
let k = k0
while k < npts - 1
  if dev[k+1] > 0.01
    break
  end
  let k = k + 1
end
if k = npts - 1
  echo "gm_linear: no 1% edge above zero within the sweep"
  quit 1
end
let vhi = vd[k] + vstep*(0.01 - dev[k])/(dev[k+1] - dev[k])

* lower edge
let k = k0
while k > 0
  if dev[k-1] > 0.01
    break
  end
  let k = k - 1
end
if k = 0
  echo "gm_linear: no 1% edge below zero within the sweep"
  quit 1
end
let vlo = vd[k] - vstep*(0.01 - dev[k])/(dev[k-1] - dev[k])

let gm0_ns = gm0*1e9
let linear_range_mv = (vhi - vlo)*1000
echo "gm0_ns = $&gm0_ns"
echo "linear_range_mv = $&linear_range_mv"

* PHASE AT 2 kHz, the mirrors' lag in every integrator
alter Vdiff dc = 0
ac lin 1 2k 2k
let gm_phase_deg = 180/pi*ph(i(Vout))

echo "gm_phase_deg = $&gm_phase_deg"

* SWEEP FOR THE DATASHEET, in a plot of its own with the input as its scale
setplot new
let sweep_input = const.vd
let sweep_gm = const.gm
setscale sweep_input
set wr_vecnames
wrdata gm_linear.txt sweep_gm
.endc
.end
