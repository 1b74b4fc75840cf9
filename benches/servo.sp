servo: DC servo of the rectifier, response to a 5 mV step at bp
.include $ROOT/benches/stimulus.inc

* SUPPLY AND BENCH BIAS
Vdd vdd 0 {vdd}
Inbias vdd nbias 5n
Rnbias vdd nbias 10G
XMb1 nbias nbias 0 0 sg13_lv_nmos w=1u l=8u ng=1 m=1
Incas vdd ncas 5n
Rncas vdd ncas 10G
XMb2 ncas ncas nstack 0 sg13_lv_nmos w=1u l=8u ng=1 m=1
XMb3 nstack nstack 0 0 sg13_lv_nmos w=1u l=8u ng=1 m=1
Ipbias pbias 0 5n
Rpbias pbias 0 10G
XMb4 pbias pbias vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=1
Ipcas pcas 0 5n
Rpcas pcas 0 10G
XMb5 pcas pcas pstack vdd sg13_lv_pmos w=1u l=8u ng=1 m=1
XMb6 pstack pstack vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=1

* LEVELS AND CONTROLS
Xvcm vcm 0 host_vcm
Vbp bpsrc 0 pwl(0 {vcm_level} 4m {vcm_level} 4.01m {vcm_level+5m})
Rbp bpsrc bp 1k
Vpd pd 0 pwl(0 {vdd} 50u {vdd} 51u 0)
Vpdb pd_b 0 pwl(0 0 50u 0 51u {vdd})

* DUT
* Vx carries the Gr output current into x.
Xgr bp vs gro nbias ncas vdd 0 gm_dd
Vx gro x 0
Xgl vcm envc envc nbias vdd 0 leak
Xrect x vs envc vcm pd_b pd nbias ncas pbias pcas vdd 0 rect

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(bp) v(vs) i(Vx)
tran 2u 9m

let vsd = v(vs)
let ix = i(Vx)
let vdiff = v(bp) - v(vs)

* SAMPLES BEFORE THE STEP AND AT THE END
* Each figure starts as a sentinel, because a failed meas keeps the old value.
let vs0 = -1
let ix0 = 1
let ix1 = 1
let vs9 = -1
let ix9 = 1
let dv9 = 1
let dv0 = 1
let dv1 = 1
meas tran vs0 find vsd at=3.99m
meas tran ix0 find ix at=3.99m
meas tran dv0 find vdiff at=3.99m
meas tran ix1 find ix at=4.03m
meas tran dv1 find vdiff at=4.03m
meas tran vs9 find vsd at=8.99m
meas tran ix9 avg ix from=8.8m to=8.99m
meas tran dv9 avg vdiff from=8.8m to=8.99m
if vs0 < 0 or vs9 < 0 or ix0 = 1 or ix1 = 1 or ix9 = 1 or dv9 = 1 or dv0 = 1 or dv1 = 1
  echo "servo: a sample before the step or at the end failed"
  quit 1
end

* GR FROM THE FIRST RESPONSE
let gr = (ix1 - ix0)/(dv1 - dv0)
if abs(gr) < 10n
  echo "servo: no response of the Gr current to the step"
  quit 1
end

* SETTLING OF VS
let rise = vs9 - vs0
if rise < 2.5m
  echo "servo: vs moved by less than half the step"
  quit 1
end
let settled = (vsd - vs0)/rise
let t63 = -1
let peak = -1
meas tran t63 when settled=0.632 rise=1 from=4m
meas tran peak max settled from=4m to=8.99m
if t63 < 0 or peak < 0
  echo "servo: the settling of vs could not be measured"
  quit 1
end

let tau_ms = (t63 - 4.005m)*1e3
let overshoot_pct = (peak - 1)*100
if overshoot_pct < 0
  let overshoot_pct = 0
end
let offset_mv = ix9/gr*1e3
let input_offset_mv = dv9*1e3
echo "tau_ms = $&tau_ms"
echo "overshoot_pct = $&overshoot_pct"
echo "offset_mv = $&offset_mv"
echo "input_offset_mv = $&input_offset_mv"
.endc
.end
