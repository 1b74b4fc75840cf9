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
* Gr's differential input sets the state: 0 for the quiescent point, then a fraction of the FS peak either
* way. The servo is open and vs is held at vcm, because .op does not converge with the servo closed at
* slow_cold. The quiescent point then carries Gr's own offset current, a few pA.
* Vx carries the Gr output current into x.
Vdrive bp vcm 0
Xgr bp vcm gro nbias ncas vdd 0 gm_dd
Vx gro x 0
* envc only takes the mirror outputs, which lie outside the loop, so a source holds it at vcm; with Gl
* in its place .op at slow_cold could land with Gl saturated and envc near 0 V.
Venvc envc vcm 0
Xrect x vs envc vcm_rect pd_b pd nbias ncas pbias pcas vdd 0 rect
Vvs vs vcm 0
.nodeset v(x)={vcm_level}

* gmin at 1e-15 S, since the default 1e-12 S passes about as much as the FS/256 state carries
.options method=gear reltol=1e-4 itl1=1000 gmin=1e-15
.control
set num_threads=1
* Where .op falls back to a transient, ngspice runs it for 10 us, and x, moved by pA, is then still
* on its way. 50 ms settles it at every corner.
optran 1 1 1 10u 50m 0
let fs_current = 4n $ Gr's current at the FS peak
let worst = 1000
let x_error = 0
foreach code 0 1 2 3 4 5 6
  set state = quiescent
  let fraction = 0
  if $code = 1
    set state = sourcing
    let fraction = 1
  end
  if $code = 2
    set state = sinking
    let fraction = -1
  end
  if $code = 3
    set state = sourcing_sixteenth
    let fraction = 1/16
  end
  if $code = 4
    set state = sinking_sixteenth
    let fraction = -1/16
  end
  if $code = 5
    set state = sourcing_256th
    let fraction = 1/256
  end
  if $code = 6
    set state = sinking_256th
    let fraction = -1/256
  end
  let drive = fraction*fs_peak
  alter Vdrive dc = $&drive
  op
  let xoff = v(x) - v(vcm)
  let ix = i(Vx)
  echo "$state: x - vcm = $&xoff V, Gr current = $&ix A"
  if abs(xoff) > x_error
    let x_error = abs(xoff)
  end
  if abs(xoff) > 30m
    echo "rect_loop: x is not held at vcm in the $state state"
    quit 1
  end
  * a conducting state must carry its share of the FS current with the right sign, the quiescent one none
  if abs(ix - fraction*fs_current) > 0.5*abs(fraction)*fs_current + 50p
    echo "rect_loop: the Gr current is not that of the $state state"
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
  destroy all
end
let x_error_mv = x_error*1e3
echo "phase_margin_deg = $&worst"
echo "x_error_mv = $&x_error_mv"
.endc
.end
