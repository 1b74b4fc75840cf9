rect_loop: loop gain of the rectifier's amplifier that holds x, quiescent and with either half conducting
.include $ROOT/benches/stimulus.inc
.param fs_peak = {fs}
.csparam fs_peak = {fs_peak}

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
Vpd pd 0 0
Vpdb pd_b 0 {vdd}

* INJECTION
* The amplifier senses x against the rect's own vcm pin, a gate, so a voltage in series with that pin is
* Middlebrook's voltage injection at a node of infinite impedance and gives the loop gain exactly.
Vinj vcm_rect vcm dc 0 ac 1

* DUT
* Gr's differential input sets the state: 0 for the servo's quiescent point, then the FS peak either way.
* Vx carries the Gr output current into x. The conducting states open the servo and hold Gr's inn and vs at vcm.
Vdrive bp vcm 0
Xgr bp grn gro nbias ncas vdd 0 gm_dd
Vx gro x 0
Xgl vcm envc envc nbias ncas vdd 0 leak
Xrect x vs envc vcm_rect pd_b pd nbias ncas pbias pcas vdd 0 rect
Rservo grn vs 1
Rhold grn vcm 1T
Rvs vs vcm 1T

.options method=gear reltol=1e-4
.control
set num_threads=1
let worst = 1000
let states = 0
foreach sign 0 1 -1
  * servo closed for the quiescent point, opened and held at vcm for the conducting states
  set state = quiescent
  if $sign ne 0
    alter Rservo r = 1T
    alter Rhold r = 1
    alter Rvs r = 1
    let drive = $sign*fs_peak
    alter Vdrive dc = $&drive
    set state = sourcing
  end
  if $sign < 0
    set state = sinking
  end
  op
  let xoff = v(x) - v(vcm)
  let ix = i(Vx)
  echo "$state: x - vcm = $&xoff V, Gr current = $&ix A"
  if abs(xoff) > 20m
    echo "rect_loop: x is not held at vcm in the $state state"
    quit 1
  end
  ac dec 40 10 100meg
  let loop = v(x)/(v(vcm_rect) - v(x))
  let magnitude = mag(loop)
  let phase = unwrap(ph(loop))*180/pi
  * every falling crossing of unity gain counts
  let count = length(magnitude)
  let k = 1
  let found = 0
  let margin = 1000
  while k < count
    if magnitude[k-1] >= 1 and magnitude[k] < 1
      let share = (magnitude[k-1] - 1)/(magnitude[k-1] - magnitude[k])
      let angle = phase[k-1] + share*(phase[k] - phase[k-1])
      let here = 180 + angle - 360*floor((180 + angle)/360 + 0.5)
      if here < margin
        let margin = here
        let crossing = frequency[k-1] + share*(frequency[k] - frequency[k-1])
      end
      let found = 1
    end
    let k = k + 1
  end
  if found = 0
    echo "rect_loop: no unity-gain crossing in the $state state"
    quit 1
  end
  let fc = real(crossing)
  let pm = real(margin)
  let dc_gain = magnitude[0]
  echo "$state: loop gain at 10 Hz $&dc_gain, crossing at $&fc Hz, phase margin $&pm deg"
  echo "phase_margin_{$state}_deg = $&pm"
  echo "crossing_{$state}_hz = $&fc"
  if pm < worst
    let worst = pm
  end
  let states = states + 1
  destroy all
end
echo "phase_margin_deg = $&worst"
.endc
.end
