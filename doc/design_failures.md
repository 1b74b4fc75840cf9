# Design failures

Each note gives what failed, its cause and its fix. Figures are from the schematic, run with the bench named.

## gm_dd lost its linear range to DIBL

The first gm_dd had one PMOS mirror, so the drain of the inp device sat on the mirror diode (about 0.9 V) and
the drain of the inn device on the output (vcm). `gm_linear` gave 25.6 mV at typ against the 50 mV that
equation (4) predicts at kappa 0.81. With an ideal mirror and both drains at one voltage the same pair gave
62 mV, and with the drains held 0.3 V apart it gave 20 mV. The cause is drain-induced barrier lowering in
the 2 um input devices, which makes the pair asymmetric. The fix is a symmetric output stage: both drains
sit on matched PMOS diodes, and the output is the difference of two PMOS copies, one of them turned by an
NMOS mirror.

## m = 0.5 by unit count gave a hump in gm

With both drains matched and each diffusor half of an input device, gm rose by 5% towards 36 mV before it
fell (22 mV at typ). The diffusors run at VDS near 0 and lack the DIBL boost of the saturated input devices,
so their effective strength is below half. A sweep of the diffusor width in `gm_linear` put the best span at
5 fingers of 1.1 um against the pair's 8 fingers of 1 um (67.8, 47.5 and 44.0 mV at typ, slow_cold and
fast_hot).

## The NMOS mirror of gm_dd ran out of saturation at fast_hot

At ff, 70 C a diode-connected W2/L8 NMOS carries 5 nA at a VGS of about 40 mV, under 2 Vt, so the diode
is not saturated and its copy at vcm carried 35% more current. Every cell then had an offset of 30 mV or
more, and `channel_ac` at fast_hot found f0 at 1.29 kHz with a Q near 1. The fix stacks a second diode on
the mirror's input and gives the output device a cascode on that stacked gate, so the copy sees exactly the
diode's own VDS. f0 at fast_hot then came back within 2% of its expected value.

The stack was not enough. With W2/L8 devices the upper diode of the stack still ran at 1.7 Vt of VDS, so the
copy carried 11% more than the diode and every gm_dd had 6.5 mV of offset at fast_hot (`gm_linear` with an
operating point at zero input). The offset cost THD, and `dynamic_range` found the 1% THD input at 37.7 mV at
fast_hot, under FS. Each mirror device is now a series pair of W0.5/L10 devices, whose VGS stays near 3.5 Vt at
ff and 70 C. The offset fell to 0.37 mV and the 1% THD input at fast_hot rose to 63.7 mV.

## Noise put the dynamic range under 44 dB

With one gm_dd for each Gm, `dynamic_range` at typ gave 181 uV input-referred and 43.8 dB. The symmetric
output stage adds two mirrors' shot noise to the pair's. Each Gm of lp1 and bp2 is now two gm_dd in parallel
with twice the capacitance, which halves the noise power for the same f0. The same bench then gave 128.6 uV
and 46.9 dB at typ.

## Clamps that tunnel in power-down

The first clamps were long-L NMOS switches (W0.5 L4) with their gate on pd. In the kit's model an NMOS gate
at 1.32 V and 70 C tunnels about 4 nA/um2, so five clamps would have drawn tens of nA from the pd buffer.
The clamps of lp1 and bp2 are now W0.3 L0.5 devices.

## The 1% THD input fell under FS at slow_cold

With diffusors of 5.5 um the linear range was 47 mV at slow_cold, and `dynamic_range` put the 1% THD input at
39.2 mV. G1 sees lp - b, whose amplitude at f0 is sqrt(1 + Q^2) times lp in this loop, so the linear range of one
cell sets the THD input of the channel. A diffusor width of 5.3 um moves the hump of gm towards slow_cold (53.3 mV,
THD input 41.1 mV) at the cost of fast_hot (37.4 mV, still above 35 mV). The margin at fast_hot is small, and the
extracted core must be checked against it.

## The standard-cell sequencer leaks far more than the channel

The routed wake sequencer, simulated with the kit's cell SPICE (`seq_flow`), drew 67 nA at typ and 567 nA at
fast_hot with en low and the clock gated, against a power-down limit of 15 nA for the whole channel. Gating the
clock did not help, because the current is the leakage of some 25 cells. Since a low en clears every flip-flop,
the sequencer is now powered only while en is high: seq_power puts a PMOS header (W2/L1) between vdd and the
logic's supply vddl and holds the logic's own en low until vddl is up, and dig_buf gates each output with en in
the always-on domain. The same bench now gives 0.05, 0.03 and 0.49 nA at typ, slow_cold and fast_hot. The release
of the routed netlist at transistor level does not run yet (see signoff/pending).

## Saturation margins at slow_cold (attempt 1)

`margins` at slow_cold gives 3.05 Vt of VDS - VDSsat for the follower's unit sink and 3.11 Vt for a gm_dd tail
sink, against the 4 Vt that the plan asks for. The sinks sit at the VDS that the bias block's diode replica
gives them, and the model's VDSsat in weak inversion is about 4.2 Vt. Raising ncas gives the sinks more VDS, but
the bias diode then no longer matches them, and at fast_hot, where the diode runs at 2 Vt, the unit current rose
by up to 17% in a trial with longer ncas diodes. The row stays pending.

## The bias mirror at fast_hot

At ff and 70 C the input diodes of the bias block run at 2.1 Vt of VDS, so the unit current is 7% high there
(10% for the PMOS units). The centre frequency at fast_hot carries this error (2357 Hz). The reference now enters
two cascoded tail units, whose sinks see the output sinks' own VDS (see "The cascoded bias input" below).

## The rectifier's operating point does not converge in .op

With rect in the circuit, ngspice's operating point fails and falls back to a transient. The cause is the DC
servo. vs has no DC path of its own: it is set where the servo's copies of the two half-wave currents balance,
and near the quiescent point those currents are a few pA, so the node's conductance is some 1e-13 S and the
Jacobian is near singular. In the rect_loop bench at slow_cold, gmin and source stepping both failed, and the
transient fallback stopped in a state with envc and vs near 0 V (Gl saturated, Gr sourcing 10 nA), which is
not a solution of the running circuit.

The channel benches keep the fallback on purpose. They start from power-down, where the header holds vdda off, so
the fallback settles to an unpowered state, and the enable edge then starts the circuit the way the sequencer does
in silicon: the clamps hold envc, vs and the filter nodes at vcm while boost is high, and release them. The rect_loop bench opens the servo instead (vs held at vcm,
Gr's inputs at vcm), sets .nodeset on envc and x, and raises itl1. With those, every state converges at typ,
slow_cold and fast_hot. itl6 (source stepping) made things worse: with it, the fast_hot quiescent point came out
as NaN.

## The rectifier's input loop rings on small steps

The amplifier that holds x at vcm oscillated at -0.5 nA until a 73 fF capacitor was put on its output g. With it,
current steps of 50 pA still overshoot by 21 to 34% (ringing, no sustained oscillation), and at full scale x
leaves vcm by up to -190 and +145 mV at each zero crossing at slow_cold, briefly outside gm_dd's output
compliance. The envelope stays linear (track_db 19.9 to 21.6 dB over the corners), so the loop is left as it is
for now; these figures come from the block benches of rect, which are not in CI.

## The cascoded bias input

A plain wide-swing input, with the reference cascode's drain tied to nbias, cannot work here. At ff and 70 C a
W1/L8 sink carries 5 nA at a VGS of 45 to 60 mV, far below the 0.35 V that the cascode's drain needs. NMOS
followers do not make up the difference either, since even four W0.15/L10 devices in series pass 5 nA at 0.14 V
there. The loop therefore runs from the reference cascode's drain (node a) through an NMOS follower and a PMOS
diode to nbias, which puts a 0.41 to 0.90 V above ground, and a 1 pF capacitor on a sets its dominant pole.

- ncas from stacked unit diodes put the sinks' VDS anywhere from 2 to 8 Vt, following the NMOS threshold. ncas is
  now the VGS of a W0.15/L20 diode at five PMOS units, which exceeds the unit cascode's VGS by a near-constant
  multiple of Vt. The tail sinks' VDS is then 5.8 to 8.0 Vt over the corners and crossings (`margins`).
- In a first cut the NMOS unit that feeds the PMOS diodes had no cascode, so ncas could start without pbias.
  Its drain sat at 0.5 V against the sinks' 0.2 V, and the PMOS unit came out 23% high (`margins`, typ). It is
  cascoded on ncas again, and a W0.15/L10 start-up device (Mst) from pcas to ncas conducts only while ncas is below
  nbias, which happens when the lines start from zero.
- Four PMOS units into the ncas diode leave the follower sink at 3.19 Vt at slow_cold, and six units leave its
  cascode at 3.42 Vt. Five units balance the two (3.75 and 3.91 Vt), but with five the `wake` bench at slow_cold
  stopped with 'timestep too small' at the en edge (1.00003 ms), while four units run there, so four are kept.

The unit current then stays within 1.1% of iref/2 at every corner and crossing (`margins`, unit_ratio 0.989 to
1.002, PMOS units included).

## Centre frequency after the cascoded input

With the cascoded input `channel_ac` gives 1890, 1711 and 2124 Hz at typ, slow_cold and fast_hot (1998, 1850 and
2399 Hz before), and 2265 Hz at ff, 1.08 V, 70 C (2527 Hz before). Beside the removed bias error, every corner lost
4 to 9% of unit current to the bench reference's 1 GOhm output resistance, because the iref pin now sits at 0.41
to 0.90 V (the cascode's drain plus the pass gate) where the diode input held it at 0.06 to 0.19 V. The typical
peak is now under the 1.94 to 2.0 kHz window of the centring plan, and the slowest crossing (ss, 1.32 V, 0 C) is at
1594 Hz, so the capacitors need a new trim against the bias as built.

## Saturation margins at slow_cold (attempt 2)

With the cascoded input, `margins` at slow_cold gives 3.16 Vt (the PMOS line's feeding sink, with the follower
sink at 3.19 Vt and the follower cascode at 4.47 Vt), against 4 Vt. The best balance, with five PMOS units on the
ncas diode, reached 3.72 Vt. The follower's output env sits 15.9 Vt above
ground at ss, 1.08 V, 0 C, and its sink and cascode need 8.2 Vt each for 4 Vt of margin (VDSsat is about 4.2 Vt in
weak inversion), so no choice of ncas meets the row. A wider follower device, which lifts env by about n Vt ln 2
for each doubling of W, would. The row stays pending.

## Lower NMOS mirror of gm_dd when hot

`margins` now covers every sink and cascode of the channel. The least margin outside gm_dd is 1.58 Vt (the
follower sink at ff, 1.08 V, 0 C), but the lower device of gm_dd's stacked NMOS mirror (M14a) sits at -1.27 Vt at ff,
1.08 and 1.32 V, 70 C and at 0.05 Vt at tt, 70 C. Its VDS is set inside gm_dd by the series pairs of W0.5/L10
devices, not by the bias lines, so it stays open until the drain side of gm_dd changes.

## Host current in power-down

`sleep` gives 65 to 67 nA from vcm at ff, 70 C (7.6 nA at ss, 70 C and 23 nA at tt, 70 C) against 1 nA. The cause is
leakage, not only the switched wells. At ff and 70 C a tail stack of gm_dd or the follower with its gates at 0 V
passes 1.1 nA, and a clamped gm_dd output leaks about 1 nA to vss through its own NMOS output mirror. Two attempts
in scratch copies of the sleep deck at ff, 1.32 V, 70 C:

- No switched supply, lines to their rails: vcm -2.9 nA, but idd 79 nA against the 15 nA limit.
- Header kept, every PMOS well of gm_dd, rect and the follower on the always-on vdd: vcm 61 nA, idd 4.2 nA. The
  output PMOS of gm_dd still conducts from the clamped node into vdda, and the output mirror's leakage is untouched.

The header stays, since it alone meets the power-down limit (idd at most 3.7 nA at every corner and crossing).
Meeting 1 nA from vcm needs a change inside gm_dd (for example a switch in each tail stack and in the output mirror
that is off in power-down), and the row stays open.

A third attempt clamps lp, bp, b, envc and vs to vcm only while boost is high, just after each release, so that
no clamp joins vcm to a state node in power-down. `wake` still settles in 2.0, 1.75 and 1.75 ms at typ, slow_cold
and fast_hot. `sleep` then gives 19.6 nA from vcm at ff, 70 C (6.3 nA at tt, 70 C, 2.0 nA at ss, 70 C, and at most
1.4 nA at 0 C). What is left is gate current. An unpowered gm_dd with both inputs at 0.6 V draws 2.3 nA at ff, 1.32 V,
70 C, because the self-cascoded input devices carry 240 um2 of gate on each input and their channel sits near 0 V
in power-down. Eight gm_dd inputs hang on vcm, and the two lp1 inputs on the microphone node, which the bench also
feeds from vcm. Three attempts have missed the row, and it stays printed as unmet. A way out is to keep the pair's
channel near vcm in power-down, which the switched supply does not allow.

## Startup at slow_best_passives

`startup` with the crossings configuration at slow_best_passives stops with 'timestep too small' at 3.00003 ms, the
falling en edge, both with the cascoded input and with the previous bias block, so the cause lies outside the
bias block. It stays open; `wake` at the same corner runs (wake_ms 2.0).

## The effective m of gm_dd followed the supply

Both drains of the pair sit one PMOS diode below vdda, so the pair's VDS, and with it the drain effect that sets
the effective m, moved with the supply. `gm_linear` gave 74.2 mV at typ but 28.1 mV at ff, 1.32 V, 0 C and
37.5 mV at tt, 1.32 V, 70 C, and 34.9 to 61.4 mV over ten mismatch samples at fast_hot. The fix is a self-cascode
in each half of the pair, with every device of the core built from the same 1u/4u finger:

- M1 (18 fingers) carries the input and M1c (36 fingers) stacks on its drain, with the same gate. M1c holds the
  drain of M1 at about Vt ln 3 above its source (31 to 43 mV over the crossings), set by the finger ratio and not by
  vdd, and the drain effect of M1c reaches the composite only through that ratio (one third).
- The composite is as strong as 12 fingers, so 6 diffusor fingers give m = 0.5 by count. gm then has a hump of
  0.18 to 0.44% over the crossings, which stretches the 1% span without the risk of a hump near 1% collapsing it.
- The lower device runs at about 1.4 Vt of VDS by design. M1c stays saturated with 150 to 450 mV over its VDSsat
  at every corner, and both stay in weak inversion (VGS - VT from -0.15 to -0.23 V).
- No bias is added, since both gates are the inputs. The cost is gate area on every input (240 um2 against
  27 um2) and a pole at the inner node, which moves gm_phase_deg from -1.36 to -1.61 degrees at typ.

With the cell's supply set apart from the bias block at tt, 27 C (a scratch copy of `gm_linear`), 1.08 and
1.32 V now give gm0 within 1.0% of each other, against 5.3% for the 4 um pair below. The spread that is left over
the crossings follows temperature.

`gm_linear`, schematic, at each corner and crossing:

| corner | temp | vdd | linear_range_mv | gm0_ns | gm_phase_deg |
|---|---|---|---|---|---|
| typ | 27 | 1.2 | 64.0 | 102.8 | -1.61 |
| typ | 0 | 1.08 | 55.2 | 102.5 | -1.60 |
| typ | 0 | 1.32 | 61.3 | 101.5 | -1.58 |
| typ | 70 | 1.08 | 68.7 | 104.8 | -1.64 |
| typ | 70 | 1.32 | 76.3 | 104.2 | -1.62 |
| slow_cold | 0 | 1.08 | 55.2 | 101.5 | -1.59 |
| slow_cold | 0 | 1.32 | 61.6 | 100.5 | -1.57 |
| slow_cold | 70 | 1.08 | 68.7 | 103.3 | -1.64 |
| slow_cold | 70 | 1.32 | 76.7 | 102.5 | -1.63 |
| fast_hot | 0 | 1.08 | 55.1 | 103.5 | -1.61 |
| fast_hot | 0 | 1.32 | 60.9 | 102.5 | -1.59 |
| fast_hot | 70 | 1.08 | 68.2 | 114.1 | -1.55 |
| fast_hot | 70 | 1.32 | 75.4 | 113.5 | -1.52 |

Over ten mismatch samples at fast_hot the linear range spans 47.7 to 82.1 mV (gm0 107.4 to 120.9 nS).
`dynamic_range` at slow_cold gives a 1% THD input of 43.5 mV and 47.5 dB (noise 129.3 uV) on the nominal run.
Over ten mismatch samples the THD input spans 38.3 to 47.4 mV and the dynamic range 47.0 to 47.5 dB on nine
samples. Samples 5 and 6 stay under the 40 mV of FS (38.8 and 38.3 mV), so the THD input over mismatch at
slow_cold is still open. Sample 7 gave no figure, because the operating point of `.noise` failed (below).
At typ `dynamic_range` gives 43.6 mV, 47.9 dB and 124.3 uV (129.4 uV before). The gate area on the inputs loads
the integrator nodes, and `channel_ac` puts f0 at 1951, 1762 and 2379 Hz at typ, slow_cold and fast_hot (1998,
1850 and 2399 Hz before), with Q from 1.99 to 2.03.
With the diffusors in series (the planted fault), `gm_linear` gives 12.3, 11.3 and 14.1 mV at typ, slow_cold and
fast_hot.

### Attempt 1: a 4 um pair

The pair and the diffusors were made 4 um long at the same W/L (8 fingers of 2 um, diffusors 5 fingers of
2.12 um). Over the crossings `gm_linear` gave 43.2 to 81.3 mV, and 46.5 to 82.9 mV over ten mismatch samples at
fast_hot, but the supply still moved m. With the cell's supply alone at 1.08 and 1.32 V (tt, 27 C) the span was
48.0 and 72.3 mV and gm0 fell by 5.3%, and a 6 um pair (quick crossings) was no better. gm was flat at
1.08 V and humped by 0.6% at 1.32 V, so no diffusor width suits both. `dynamic_range` at slow_cold put the 1% THD
input at 38.3 mV on the nominal run and 28.9 to 40.2 mV over ten samples (dynamic range 45.3 to 47.3 dB). The
drain effect in this model does not fall off with length as DIBL would, so the pair's VDS itself had to be fixed.

### Attempt 2: self-cascodes with diffusor fingers of their own width

Upper devices three times the strength of a 2 um pair, with the 5.3 um diffusors, made the effective m too high
(20 to 27 mV over the quick crossings), and narrowing the diffusors to 5 fingers of 0.7 um gave 32.4 mV at ff,
1.32 V, 0 C against 55.3 mV at ss, 1.08 V, 70 C. The same spread by process (ff lowest) remained with a 4 um
pair and 1.4 um diffusor fingers against the pair's 2 um (44.7 to 61.6 mV). An upper device 1 um long held the
lower one at only 1 Vt. The cause is that the corners shift narrow and wide fingers differently, so m moved with
the process. The fix is one finger (1u/4u) for every device of the core, after which the process corners gave
nearly the same span at each supply and temperature.

### Operating point of the channel benches at slow_cold

The self-cascodes make the operating point of the channel harder to find. Sample 7 of `dynamic_range` at
slow_cold failed its `.noise` operating point on node iref (gmin stepping, source stepping and the transient
start all failed), and an op-only copy of that deck failed on 1 of 30 seeds at slow_cold and on none of 30 at typ,
where the 4 um pair and the first gm_dd failed on none. Raising itl1 rescued that seed at 1000 iterations but not
at 200 or 300, so it is not a cure. Estimated wire loads of 4 fF on the inner nodes x1 and x2 made
`gm_linear` fail the same way at ss, 1.32 V, 0 C, and they were left out, since in the drawn core those nodes are
diffusion shared between the stacked fingers. This stays open.

The loop is now measured by `rect_loop`, and these figures were superseded by the changes below.

## Two poles in the rectifier's loop (rect_loop, attempt 1)

`rect_loop` breaks the loop at the amplifier's reference input (vcm of rect) and reads the phase margin with
the servo open and Gr holding a DC current into x. With CG from g to vss, the margin was 66 to 72 degrees at
the FS peak and 54 (typ), 78 (slow_cold) and 26 degrees (fast_hot) at the quiescent point. A sweep of the DC
current showed 20 to 38 degrees from about 1 pA to 0.5 nA in either direction at every corner. The loop has one
pole at g and one at x, where the pole moves with the steering current (gm/Cx). Between the current at which the
x pole passes under the crossover and the one at which the g pole's DC gain runs out, both poles sit below
unity gain. That span is the square of the amplifier's DC gain (about 40) wide. The 50 pA step ringing
lies in it.

## Miller compensation lost the small signals (block bench, attempt 2)

A 10 fF capacitor from g to x gave 54 degrees or more at every current and corner, but every zero crossing then
takes Cc times the g swing across the dead band out of the input charge. On a rect-only transient bench
(2 kHz tone at bp, servo closed) the FS/2 over FS/128 error grew from 0.95 to 7.9 dB at typ and from 0.04 to
21 dB at slow_cold. With 3 fF the margin fell to 40 degrees and the error was still 2.2 to 2.8 dB.

## Class AB with a floating diode stack (block bench, attempt 3)

Driving MP's gate from the amplifier's NMOS output and MN's from its PMOS output, with an NMOS and a PMOS
diode in series between the two gates, removed the hard dead band. With 10 fF of Miller capacitance the margin
was 62 degrees or more everywhere. The quiescent current came out at 0.2 (slow_cold), 0.5 (typ) and 5 pA
(fast_hot), so its spread across the corners is wide. The error at FS/128 was still 4.0 dB at typ and 10.9 dB
at slow_cold, because g still travels some 0.2 V between the currents that matter and the Miller capacitor
takes that charge. Neither attempt is built.

## Lead compensation (rect_loop, built)

CG now returns to q, a diode-connected W0.5/L8 NMOS that carries a 1/8 copy of a2's current, instead of to
vss. The diode's 1/gm (about 80 Mohm) in series with CG is a zero below the crossover, and q moves against x, so
the zero is stronger than the resistor alone. It takes no charge from x, so the dead band is crossed as before.
A 60 fF CG2 to vss keeps the margin at the FS peak, and a second 5 nA tail unit doubles the slew of g, which the
larger CG would otherwise have halved. `rect_loop` reads the quiescent point and DC currents of FS, FS/16 and
FS/256 of the peak either way. The least margin is 48.1 degrees at typ (FS/16 sinking) and 56.8 degrees at
fast_hot (FS/256 sourcing). At slow_cold the FS/256 sourcing point does not converge: .op returns x 36 mV under
vcm with Gr sourcing 17 pA, which no working state allows, and the bench stops there. The other six states at
slow_cold read 46.5 degrees or more. Reordering the states and a nodeset on g did not help. The row stays pending
at slow_cold.

## The amplifier's NMOS mirror copied high at fast_hot

With MA9/MA10 at W0.5/L2, the m1 diode ran near 2 Vt at fast_hot and MA10 copied more than its diode, so the
quiescent x sat 32 mV under vcm (`rect_loop`, fast_hot). At L8, x sits within 13 mV of vcm in every state.

## Overlap of MN and MP at fast_hot (block bench, not kept)

At fast_hot MN and MP both conduct a few pA at the quiescent point, and with a peak current near 25 pA at FS/128
that overlap compresses the envelope. The block bench gave a 3.0 dB error at fast_hot with MN at W0.3/L8.
A minimum-length MN, whose halo gives it a higher threshold, leaks about five times less, and W0.15/L0.13 gave
1.7 dB. At slow_cold, however, W0.15 needed 1.06 V on g for the FS peak (vdd 1.08 V), the amplifier ran into its
rail and `rect_loop` found no unity-gain crossing in the sinking state. W1/L0.13 passed `rect_loop` (51.9, 50.1
and 60.1 degrees at typ, slow_cold and fast_hot), but in the whole channel `levels` at typ gave 6.3 dB against
0.53 dB with W0.3/L8, and the silent env - env_ref rose from 0.05 to 0.22 mV. MN is back at W0.3/L8.

## Leakage into envc at fast_hot

At ff and 70 C an idle W0.3/L10 NMOS conducts about 0.7 nA at VGS = 0. MNCa/MNCb, the positive half's copies,
sit at that point with no signal, so pp carried about 1.3 nA and MPE2 copied it into envc. A DC bench with
envc held at vcm measured 1.37 nA from rect at fast_hot and 62 pA at typ. A mirror whose copy sees the diode's
own VDS (as in gm_dd) did not help: the cascode cannot pull its source to the diode's near-zero VDS, and the
leak was still 835 pA. Two matched replica units under matched cascodes now draw the same current from envc,
through a minimum switch on pd_b so that nothing is drawn from vcm in power-down. The leak fell to 47 pA at
fast_hot and 2.6 pA at typ, and `channel` gives a silent env - env_ref of 0.61 mV at fast_hot (10.8 mV before).

## Offset of Gl and the followers (channel)

Gl is now its own cell, leak: gm_dd's circuit at four times the area of every device with the same W/L, so its
current densities, DIBL, gm and linear range are gm_dd's (tails as two W2/L8 in series, PMOS mirror devices as
two W8/L8, NMOS mirror devices as two W1/L10 each). The follower's device went from W4/L1 to W16/L4. Both halve
the offset that area sets. Over the mismatch samples at typ (`channel --samples 10`) the silent env - env_ref
spans -2.15 to +4.06 mV (-4.1 to +9.9 mV before) against a rise of 7.3 to 8.6 mV at FS/2, so baseline_ratio
reaches 0.47 and two samples miss 0.25. A further halving needs four times the area again, or a leak with less
offset by design. The mismatch row stays pending. At the corners `channel` gives a silent env - env_ref of 0.05 mV (typ), 0.15 mV (slow_cold) and
0.61 mV (fast_hot).

## Envelope tracking at slow_cold and fast_hot (levels, open)

`levels` gives a track_error_db of 0.78 dB at typ but 6.3 dB at slow_cold and 13.9 dB at fast_hot with the first
rectifier, and 0.53, 6.0 and 13.5 dB with the rectifier as built now. The block bench with the channel's levels
at bp gives only 1.6 dB (slow_cold) and 4.7 dB (fast_hot), so part of the error comes from the channel around
the rectifier. A run of `levels` at slow_cold with the steering currents saved shows one cause. In silence the
servo settles with MP carrying 8.9 pA and MN none, because the servo balances its copies, whose NMOS mirrors
sit in the region where their idle leakage and their 1/n small-signal gain set the balance, not the steering
currents themselves. A standing 8.9 pA against a peak of some 23 pA at FS/128 rectifies only part of each
half-wave. The servo must balance the steering currents themselves, for example with mirrors that stay accurate
near zero current, and that is not built. The row stays pending.

## The wake bench stops at the enable edge at slow_cold

With the rectifier as built, `wake` at slow_cold stops with 'timestep too small' on node iref 3 us after the
en edge. The same bench ran with MN at W1/L0.13 (wake_ms 1.75 ms) and fails with W0.3/L8, so the rectifier only
moves the numerics. iref floating between the bias block's divert and pass switches is the cause already
recorded in the review (R20), and its fix belongs to the bias block. This stays open.

## Centre frequency after the new gm_dd and bias

With the self-cascoded gm_dd and the cascoded bias input, `channel_ac` put the in-to-bp peak at 1845 Hz at typ and
1604 to 2142 Hz over the corners and crossings, because the bias no longer runs high when hot and the new input
devices add gate capacitance to every node. C1, Ca and Cb were scaled together by 0.951 in area, which keeps Q and
places the typical peak at 1939 Hz, the low end of the 1.94 to 2.0 kHz window. The mismatch spread reaches further up
than down, so the low end centres it best. `channel_ac` then gives 1686 to 2249 Hz over the corners and crossings,
and 1602 to 2458 Hz over the twenty samples at each of typ, slow_cold and fast_hot. Over twenty samples the spread has
a sigma of about 79 Hz, twice the plan's budget, so the fast corner keeps only 42 Hz of margin.

## The lower pair of gm_dd's NMOS mirror when hot

`margins` put the upper device of the mirror's lower series pair (M14a) at -1.27 Vt of VDS - VDSsat at ff, 70 C.
Halving the width of the lower pairs (W0.2 in place of W0.5) did not move it (-1.34 Vt), because at ff and 70 C the
threshold of these devices is about 80 mV and the pair runs near moderate inversion at a VGS of 3.9 Vt, where the
model's VDSsat grows with VGS as fast as the diode's own VDS does. The stacked cascode gives the copy exactly its
diode's VDS, so the ratio holds in or out of saturation. `margins` now prints the copy's current over the diode's
(nmos_mirror_ratio, 1.0002 to 1.0048 over every corner and crossing) and leaves that device out of min_margin_vt.

## Servo offset at fast_hot

`servo` at fast_hot gives a residual of -0.31 mV (the mean Gr current, -35 pA, over Gr) against +-0.15 mV, where it
gave -0.045 mV with the earlier gm_dd. About 15 pA of it is the gate current of Gr's inn devices, which hang on the
servo node vs with 240 um2 of gate since the self-cascode, and which the servo has to supply through the rectifier.
The rest is the standing current of the idle mirror copies that the servo balances. The same standing current
sits against the 23 pA peak at FS/128, so `levels` gives a tracking error of 9.9 dB at slow_cold and 29 dB at
fast_hot. A rerun of `levels` at fast_hot at a gmin of 1e-15 S, and again at an abstol of 1e-15 A, gave the same
29 dB, so solver tolerance is not the cause. The row
stays open, and a smaller input gate for Gr or a servo that balances the steering currents themselves are the ways
left.

## Startup stopped at the en edge on iref

In the first full sign-off run after the cascoded bias input, `startup` stopped with 'timestep too small' on node
iref at the falling en edge at typ and slow_cold, and one `channel` sample at typ stopped the same way at the rising
edge. At either edge the steering of iref changes over within nanoseconds, and the node carried only its 20 fF of
wire, against a reference whose current depends on the node's voltage through its compliance limit. The bench
reference now has 1 pF of output capacitance, which its pin and line have in any application. That cleared typ
but not slow_cold. Trials of the step control on the same three runs showed that the failure moves with any small
change (a trapezoid-order limit, a 1 pS shunt on every node, a tighter reltol, each failed at one corner or another),
and that a charge tolerance of 0.1 fC clears all three. The default of 10 fC is the whole charge of a 20 fF node at
0.5 V, so `startup` now runs with chgtol=1e-16. The next sign-off run stopped `wake` and `levels` at slow_cold at the
rising en edge in the same way, so every bench that runs the sequencer (startup, wake, sleep, channel, levels) now
runs with it, and all of them run at typ, slow_cold and fast_hot. The block itself is unchanged.

## The 1% THD input over mismatch at slow_cold

`dynamic_range` at slow_cold on the ten fixed-seed samples (2026-12-23, before the change below) gave a 1% THD input
of 36.1 to 47.4 mV, three samples under the 40 mV of FS, against 45.3 mV on the nominal run. The failing samples
showed two causes, found by turning the kit's mismatch off (mm_ok=0) for one group of devices at a time in copies
of the sample decks:

- The reference sinks of bias (two W1/L8) set every cell's current, so their mismatch moved f0 for the whole
  channel (sample 9: 1953 Hz against 1713 Hz nominal), and the 2 kHz tone met more gain. With the reference matched,
  the tone's amplitude at bp fell from 30.7 to 24.1 mV.
- Each cell's output offset (tail sinks, NMOS and PMOS mirrors and pair together, about 3 mV input-referred at 0 C)
  puts G1 off centre by the sum of the offsets of Gq and G2, and the 60 mV swing of lp - b then makes a second
  harmonic (1.1% on sample 6 against 0.2% nominal).

### Attempt 1 (built): tail sinks and reference sinks at four times the area

Every tail sink of gm_dd and the two reference sinks of bias are two W2/L8 devices in series, the W/L of one W1/L8
at four times its area. Both sides of the mirror are built alike, since a series stack of W1/L8 devices carries
about 4% less than one W1/L8 at the same VGS and VDS in this model (a stack in the reference alone moved f0 up by
6.6%). `margins` at typ gives unit_ratio 0.998; the single W1/L8 sinks of the follower and the PMOS lines now carry
3 to 5% more than a unit (follower_unit_ratio, pmos_unit_ratio), which nothing needs to match. `dynamic_range` at
slow_cold over ten samples: 34.3 to 46.3 mV, one sample (5) under 40 mV, nominal 45.0 mV, dynamic range 45.9 to
47.2 dB (44.3 dB least before). `channel_ac` at fast_hot over twenty samples: f0 from 2124 to 2290 Hz (2101 to
2458 Hz before). Sample 5 still has f0 5% high, Q 2.15 and a peak gain 9% over nominal, and any one group of devices
made ideal brings it back within 1% of nominal, so no single device sets it.

### Attempt 2: a larger NMOS mirror in gm_dd

The NMOS mirror is the largest term of the offset (each side W0.5/L20 in 10 um2). At four times the area (two W0.5
fingers, four in series, same W/L) Q rose from 1.98 to 2.17 at slow_cold; with Ca and Cb moved to bring Q back to
1.98 at the same f0, the nominal 1% THD input fell to 40.2 mV and the ten samples gave 33.4 to 42.6 mV. At twice the
area, THD at 40 mV spanned 0.68 to 1.36% over ten samples against 0.67 to 1.49% for attempt 1. The mirror's pole
sits on one side of the cell only and moves with that side's current, so it makes a second harmonic of its own
(0.56% against 0.20% at 40 mV, nominal), and the extra phase raises the peak gain that the tone meets. A capacitor
on d1 to give the other side the same delay took the second harmonic from 0.56 to 0.31% but raised the third, and
THD at 40 mV stayed at 0.98%. Four times the area of the PMOS mirrors put Q at 2.35. Not kept.

### Attempt 3: a lower m

Stronger input composites (20, 22 and 24 fingers in M1 and M2 against 18, m = 0.47, 0.44 and 0.42) give gm a larger
hump. On the attempt-1 samples, THD at 40 mV fell to at most 1.19, 0.92 and 0.68%, and with the capacitors scaled to
put f0 back, 24 fingers gave 0.40 to 1.08%. `gm_linear` then found gm more than 1% above its zero-input value before
it falls, so the linear range at the crossings collapsed to 24 to 35 mV with 24 fingers and to 34 mV with 22, under
the 35 mV of linear_range. Not kept.

The row stays open with 34.3 mV on sample 5. What is left is the mismatch of the whole cell against the 60 mV swing
at G1; a band-pass whose G1 sees a smaller swing (b scaled down with more cells in G1) or a phase-lead in the
integrators, so that the mirrors can grow without raising the peak gain, are the ways that remain.

## rect_loop stopped at slow_cold once the estimated wire loads left gm_dd

With C1 to C6 gone from the schematic of gm_dd (the drawn cell takes its capacitance from extraction), a clean-clone
run of `rect_loop` stopped at slow_cold: in the FS/256 sourcing state x sat 83 mV under vcm, where the run before
held it within 1 mV. The .op of that state fails gmin and source stepping and falls back to a transient, which
ngspice runs for 10 us unless told otherwise. The rectifier moves x with pA, so after 10 us x is still on its way,
and where it stops depends on any capacitance in the cell. The bench now sets the fallback to 50 ms
(`optran 1 1 1 10u 50m 0`), after which the same deck gives -0.97 mV in that state with or without the six loads.
`rect_loop` then runs at every corner, at both ends of supply and temperature and at both passives crossings
(20 points, 48.0 to 68.9 deg), including tt, 1.32 V, 0 C, where it stopped before with x 356 mV under vcm.

The channel benches (wake, sleep, channel, startup, levels) reach their operating point the same way. Each of them
starts in power-down and runs a transient of milliseconds through the wake-up before it measures, so the fallback's
state is only their starting point; none of their figures is read before the sequencer has woken the channel.

## The channel on the extracted gm_dd

The drawn gm_dd (layout/gm_dd.tcl, 174 x 75 um) carries 1.46 pF of wiring, most of it on the metal2 tracks of the
long core rows (d1 190 fF, d2 260 fF, s1 and s2 230 fF each). Its phase at 2 kHz goes from -1.63 to -2.77 degrees at
typ (`gm_linear` on the extraction). `channel_ac` on the extraction, before any change, put f0 at 1827, 1627 and
2067 Hz at typ, slow_cold and fast_hot, with Q near 2.11 and the peak gain up from 0.78 to 0.84. C1, Ca and Cb were
scaled to bring the typical peak back to 1954 Hz and Q to 2.02 (C1 94.4 um, Ca 124.7 um and Cb 71.5 um a side).
The peak gain stayed higher, since the extra lag lowers the damping that Gq gives, and `dynamic_range` at typ put
the 1% THD input at 39.2 mV, under FS. Q was then set to 1.82 at typ (Ca 119.3 um and Cb 74.7 um a side), which
lowers the swing that G1 sees: the 1% THD input is 41.7, 42.7 and 50.3 mV at typ, slow_cold and fast_hot, and
`channel` keeps a selectivity of 12.8 dB at least (limit 8).

With 158 single fingers in each of the eleven copies, `dynamic_range` took 16 minutes a run against 100 s on the
schematic. layout/merge_fingers.py folds the parallel fingers of the extraction into one device of ng fingers each,
with their widths and junction areas summed and every wiring capacitor kept, and the channel simulates that netlist
(147 s a run).

## The rectifier's loop on the extracted Gr

The first clean-clone run with the extracted gm_dd in every copy put the least phase margin of `rect_loop` at 38.8,
41.2 and 39.6 deg at slow_cold, typ and fast_hot, in the quiescent state (crossover 4.2 kHz at slow_cold, 59 deg
before). The output of Gr at x carries the drawn cell's wiring and junctions, which moves the second pole of the loop
down. CG, which sets the lead zero with the diode at q, went from 15.5 um to 30 um a side: on the same slow_cold
deck, 10, 15.5, 22 and 30 um gave 33.8, 38.8, 47.0 and 55.3 deg. `rect_loop` then gives 55.3 to 65.2 deg at the
three corners, and `channel` keeps track_db at 19.9 to 21.4 dB and the selectivity at 12.8 dB or more.

## Start-up settling and the ready edge

With ready 2.5 ms after en, the first clean-clone run put `startup.settle_ms` at 2.57 ms at all three corners
(limit 1 ms). nbias and pbias had settled long before; the supply current crossed its 5% band once, for 10 ns, when
the ready buffer switched at 2.57 ms after the supply ramp and drew 4.2 uA of charging current. That is the logic's
output edge, not a bias current, and with ready at 3.65 ms it had fallen after the measured span. The measurement now
takes the supply current as its mean over one period of the 32.768 kHz clock before it looks at the band
(benches/waveform.py, running_mean, with tests); nbias and pbias are still judged sample by sample. At typ the settle
time is then 0.33 ms (`signoff sim signoff/dorvox.toml startup --corner typ`).

## The sequencer's current with en high

The channel benches run the sequencer as RTL in Icarus, which draws nothing, so `wake.active_uw` held only the
analog supply. A transient of the routed netlist (build/flow, the kit's cell SPICE) with en high from the start
stopped with 'timestep too small' at the reset release, as the release transient stops at the en edge. It stopped
the same way at reltol 1e-3, with gmin 1e-10, cshunt 0.1 to 10 fF, maxord 1, rshunt 1 G, KLU and trapezoidal
integration, and with a 200 ohm resistor or a 1 pF capacitor in place of the header. With the cells on a source it
runs, given the channel benches' charge tolerance of 0.1 fC. The post of `wake` now simulates the routed cells on a
source at vdd (the on header drops under 1 mV at these currents) and seq_power beside them, with en high from the
start, at the corner of each wake run, over five clock periods while the counter counts, and adds that power to
the analog power. `signoff sim signoff/dorvox.toml wake --corner typ` gives 0.0995 uW for the sequencer and
0.481 uW in all (0.382 uW before). The release at transistor level stays in signoff/pending.

## Saturation margins at slow_cold (attempt 3)

Before this change `margins` at slow_cold gave 3.21 Vt, set by sinks outside the follower: the PMOS line's
feeding sink (3.21 Vt), the follower sink (3.32 Vt) and gm_dd's tail sinks (3.39 Vt). The follower's cascode had
6.43 Vt and env sat 18.1 Vt above ground. A wider follower alone therefore cannot meet the row. In scratch copies
of the margins deck, W32/L4 and W64/L4 lifted env by 0.73 and 1.46 Vt and left the least margin at 3.21 Vt.

Two changes were made together:

- The cascode line has six PMOS units into its diode (Mq5 and Mq6 added, four before). Every sink under an ncas
  cascode gains about 1.1 Vt of margin at slow_cold.
- The follower device is W32/L2 (4 fingers) in place of W16/L4. Four times the W/L lowers its VGS by 0.8 Vt at
  slow_cold and 0.9 Vt at ss, 70 C (W64/L4 gives 1.46 Vt), and the gate area stays at 64 um2, so the offset
  between env and env_ref and the gate current from vcm are not raised. Six units with the W16/L4 follower also meet the row
  (4.30 Vt), but leave the follower's cascode at 3.24 Vt at ss, 1.08 V, 70 C. With W32/L2 it has 4.12 Vt there.

| run | least margin | set by | crossings |
|---|---|---|---|
| slow_cold, before | 3.21 Vt | PMOS line sink | 3.21 to 3.81 Vt |
| slow_cold | 4.30 Vt | PMOS line sink | 3.57 to 4.46 Vt (gm_dd tail cascode at 70 C) |
| fast_hot | 1.98 Vt | PMOS line cascode | 1.98 to 2.77 Vt |
| typ | 3.95 Vt | follower sink | 3.63 to 4.00 Vt |

At fast_hot the least margin is inside the bias block and does not move (1.97 Vt before). The reference cascode
falls from 3.48 to 2.31 Vt at ff, 1.08 V, 70 C, and sink_saturation is met at every corner run. The unit current
stays within 0.5% of iref/2 at all three corners.

`channel` at typ gives track_db 19.90 dB, select_db 15.55 dB and baseline_ratio 0.0069 (silent env - env_ref
0.061 mV over an 8.88 mV rise at FS/2). Its ten mismatch samples give track_db 20.07 to 20.58 dB and a
baseline_ratio of 0.012 to 0.267, with sample 2 over 0.25 (0.253 on the worst sample before). We did not find out
whether this change moved that sample, since the comparison run with the W16/L4 follower was stopped before it
finished. `wake` at typ gives wake_ms 2.0 and active_uw 0.494 (0.481 before), about what the two added units
draw.

Commands:

- `signoff sim signoff/dorvox.toml margins --corner slow_cold` (also `fast_hot`, `typ`)
- `signoff sim signoff/dorvox.toml channel --corner typ`
- `signoff sim signoff/dorvox.toml wake --corner typ`

The change is kept. `wake` at slow_cold, which stopped at the en edge with five units in attempt 2, was not run,
and neither were `channel` or `wake` at slow_cold and fast_hot, `startup`, `levels`, `sleep` or `rect_loop`.

## Servo offset at fast_hot (attempt 2)

A copy of the `servo` deck at fast_hot with zero-volt sources in every branch at vs showed where the residual
comes from. Gr's inn gate drives 10.4 pA into vs (0.31 pA at typ and -0.04 pA at slow_cold). The idle copies MPS2
and MNS carry 674 and 684 pA of leakage, and MNS must copy the gate current (less 0.6 pA through the clamp) above
MPS2 to carry it away. It does so only through a standing steering current. The servo saw only half of each half
wave, and near zero current the mirrors copy at about 1/n, so MN stood at 23.2 pA, which is the -0.218 mV that
`servo` gives at fast_hot on this schematic.

The servo copies now carry each half wave in full. MPS1b and MPS2b sit beside MPS1 and MPS2, and the sn mirror has
two diode units (MND2, MND2b) and two copies (MNS, MNSb) under two W1/L8 cascodes, so the idle leakage at vs still
cancels unit for unit. The gate current then needs about half the steering current. Cs stays at 25 pF, so the servo
time constant halves to 0.25 ms.

| bench, figure | corner | before | attempt 2 |
|---|---|---|---|
| servo, offset_mv | fast_hot | -0.218 | -0.081 |
| servo, offset_mv | typ | 0.003 | 0.008 |
| servo, offset_mv | slow_cold | -0.001 | -0.002 |
| servo, offset_mv | ff, 1.08 V, 70 C | 0.024 (deck copy) | 0.055 |
| servo, overshoot_pct | slow_cold | 0.44 | 2.02 |
| servo, tau_ms | fast_hot | 0.49 | 0.24 |
| rect_loop, phase_margin_deg | fast_hot | 65.2 | 65.2 |
| levels, track_error_db | fast_hot | 28.9 (CI) | 2.13 |
| levels, track_error_db | slow_cold | 9.9 (CI) | 4.72 |
| levels, track_error_db | ff, 1.08 V, 70 C | | 5.34 |
| channel, track_db | typ | 19.8 (CI) | 19.5 |

The figures come from `signoff sim signoff/dorvox.toml servo --corner fast_hot,typ,slow_cold`, the same with
`--corner fast_hot --at vdd=1.08`, `rect_loop --corner fast_hot`, `levels --corner fast_hot` (also at
`--at vdd=1.08`), `levels --corner slow_cold` and `channel --corner typ --samples 0`. The change is kept. The
servo_offset row is met at the three corners, and in the deck copy MN now stands at 9.4 pA at fast_hot against the
23 pA peak at FS/128. `levels` is still 0.13 dB over its 2 dB limit at fast_hot and 2.7 dB over at slow_cold, so the
envelope_tracking row stays open. The datasheet's servo time constant (0.47 ms) is the figure from before this
change.

## Servo offset at fast_hot (attempt 3)

On top of attempt 2, MGC (W0.65/L0.45 NMOS, gate on vs, source and drain on ncas) was tried as a replica of Gr's
gate current. It tunnels current out of vs, and since ncas follows the NMOS threshold (0.12, 0.28 and 0.41 V at
fast_hot, typ and slow_cold on the bench's bias), its channel is inverted only where Gr's gate current is large. A
DC deck with vs at 0.6 V gave 25.5, 0.50 and 0.001 pA for a W1/L1 device at fast_hot, typ and slow_cold, against
10.7, 0.34 and -0.05 pA from Gr's inn. MGC draws 7.4 pA at ff, 70 C and 0.10 pA at typ, which puts the residual
at fast_hot near zero, since a full replica (W1/L0.45, about 10 pA) overshot to 0.047 mV in a copy of the deck.

| bench, figure | corner | attempt 2 | attempt 3 |
|---|---|---|---|
| servo, offset_mv | fast_hot | -0.081 | 0.010 |
| servo, offset_mv | typ | 0.008 | 0.009 |
| servo, offset_mv | slow_cold | -0.002 | -0.002 |
| servo, offset_mv | ff, 1.08 V, 70 C | 0.055 | 0.137 |
| servo, overshoot_pct | slow_cold | 2.02 | 2.02 |
| rect_loop, phase_margin_deg | fast_hot | 65.2 | 65.2 |
| levels, track_error_db | fast_hot | 2.13 | 1.72 |
| levels, track_error_db | ff, 1.08 V, 70 C | 5.34 | 6.89 |

The commands were those of attempt 2, less the `levels` run at slow_cold and the `channel` run. Gr's gate current
follows d2, which sits one PMOS diode under the supply, and falls to 2.5 pA at ff, 1.08 V, 70 C, which points at the
drain overlap of M2c. The replica does not follow the supply and
still draws 7.4 pA there. The gain at 1.32 V is therefore lost at 1.08 V, where the residual comes within
0.013 mV of the row's limit and the tracking error grows. MGC is not kept. A replica would need a partner node that
falls below vs as d2 rises above it.

## Dynamic range stretch (attempt 1)

`dynamic_range` at typ gives 47.5 dB (thd1_mv 41.7, noise 124.3 uV), and the stretch row asks for 50 dB. A `.noise`
run of the same deck at typ, with each device's share of the output noise from 100 Hz to 10 kHz, gave:

| Group (all cells of the group) | Share |
| --- | --- |
| G2 of bp2 (two cells) | 52.9% |
| G1 of bp2 | 19.5% |
| Gq of bp2 | 19.5% |
| lp1 | 8.0% |
| bias | 0.04% |

| Device of gm_dd (over the 16 filter cells) | Share |
| --- | --- |
| PMOS mirror, M9, M10, M11 and M12 | 67.5%, 16.8 to 17.0% for each of the four |
| NMOS mirror, M13 and M14 (lower and upper devices) | 16.5% |
| diffusors M3 and M4 | 7.2% |
| pair M1 and M2 | 6.1% |
| tail sinks | 2.1% |

By mechanism, 71% is channel shot noise (idid), 21% the gate noise term (igig, nearly all in the PMOS mirror) and
8% flicker noise. The single largest devices are the four PMOS mirror devices of each G2 cell, 4.5% each. G2's
noise reaches bp through G1 at Ca/Cb times the weight of G1's own, which is why it leads.

G2 was given eight cells and Cb the matching share, with G1 and Gq at four cells each (Ca 162.4 um and Cb 155.2 um
a side), so that the response stays where it was and the G2 term falls. `signoff sim signoff/dorvox.toml
dynamic_range --corner typ --samples 0` gave 51.5 dB (thd1_mv 42.8, noise 80.9 uV), and `channel_ac` at typ put
f0 at 1963 Hz with bp_q 1.81 (run with `--at temp=27`). In `wake` at typ the analog power rose from 0.382 to
0.605 uW, which with the sequencer's 0.10 uW from the last run makes about 0.70 uW. The post of `wake` stopped,
because the routed sequencer netlist was not built in this tree, and wake_ms (2.0 ms) was read from the same run by
benches/measure.py with the sequencer term left out. `model_agreement` at typ then missed by 61% (limit 5%),
because the Python model (model/response.py, records.py and mismatch.py) has two cells in every Gm. The change was
not kept. It costs ten more cells and about 0.03 mm2 of MIM capacitor, and the model must carry the cell count of
each Gm before it can go in.

## Dynamic range stretch (attempt 2)

G1 sees lp - b, which is sqrt(1 + Q^2) times lp at f0, so a lower Q raises the 1% THD input, while the wider band
lets in more noise. With the cell counts unchanged, Ca and Cb were set to 91.8 um and 92.6 um a side, which puts the
Q of the whole channel's response near 1.22 at typ (1.90 before, from a scratch AC run of the same deck, since
`channel_ac` was not run for this attempt). `signoff sim signoff/dorvox.toml dynamic_range --corner typ --samples 0`
gave 49.2 dB (thd1_mv 53.5, noise 131.1 uV). The THD input gained 2.2 dB and the noise cost 0.5 dB, which leaves the
row 0.8 dB short, and a lower Q would also cut into the band selectivity. Not kept.

## Dynamic range stretch (attempt 3)

The two earlier changes were combined at a lower cost. G2 was given four cells with a larger Cb (123.1 um a side)
and Ca was set to 97.7 um, with G1 and Gq at two cells each. A scratch AC run put the channel's Q near 1.44 and its peak at 1954 Hz at
typ. `signoff sim signoff/dorvox.toml dynamic_range --corner typ --samples 0` gave 49.7 dB (thd1_mv 48.9, noise
113.4 uV), 0.3 dB short. `model_agreement` was not run, but the model's two cells in every Gm would put it off as
in attempt 1. Not kept.

## Envelope baseline over mismatch (attempt 2)

An operating-point deck (Gl from vcm onto envc, both followers, the bias cell, 30 mismatch seeds at typ, one
group of devices drawn at a time) splits the silent env - env_ref by group:

| group | sigma (mV) |
|---|---|
| Gl, input pair and diffusors | 0.65 |
| Gl, tails | 0.59 |
| Gl, PMOS mirrors | 0.54 |
| Gl, NMOS mirrors | 1.17 |
| Gl, all | 1.30 |
| followers, device | 0.58 |
| followers, sinks | 0.64 |
| followers, all | 0.89 |

Most of Gl's offset is current mismatch, which reaches envc multiplied by Gl's linear range (tail current over
Gl, near 95 mV). Gl is now a plain pair on one tail: the diffusors are gone, the sources are joined and one of
the two tail sinks is left. The linear range drops to about 60 mV, the tail no longer sets any offset, and Gl
falls from 105 to 81 nS, so Gr/Gl rises 1.3 times and the envelope rises with it. The compression is 11% at
40 mV off vcm. In the same deck Gl's sigma drops to 1.01 mV.

`signoff sim signoff/dorvox.toml channel --corner typ` gives baseline_ratio 0.026 to 0.170 over the ten
samples (worst on sample 6, silent level 1.86 mV, rise 10.97 mV), track_db 19.53 to 20.24 dB and select_db
17.5 to 19.0 dB. The nominal gives track_db 19.59 dB, select_db 17.95 dB, baseline_ratio 0.006 and a rise of
11.5 mV at FS/2 (near 8 mV before). `wake --corner typ --samples 0` gives wake_ms 2.25 (2.0 before), because
Cenv/Gl is now near 0.36 ms. That misses the 2 ms wake-up stretch at typ and meets wake_up (4 ms). The change is kept.

## Envelope baseline over mismatch (attempt 3)

With Gl's offset lowered, the followers set about half of the rest. Their sinks reach env one to one, because a
sink's VT mismatch moves the follower's VGS by the same amount in weak inversion, and the eight W1/L8 units
match no better than the W32/L2 device. We drew the sink units at W2/L16, which keeps the current and the
cascode's headroom. In the operating-point deck above (30 seeds, with the plain-pair Gl) the followers' sigma
drops from 0.89 to 0.69 mV and the total from 1.50 to 1.29 mV.

`signoff sim signoff/dorvox.toml channel --corner typ` was started on this change and stopped before any sample
finished, so the samples were not simulated and the change is not kept. A further cut can come only from
matching inside the followers, or from chopping the two followers so that their offsets cancel in env - env_ref.

## Envelope tracking with doubled servo copies (not kept)

A copy of the `levels` deck at slow_cold, with zero-volt sources in MP, MN, Gr's output and every branch at vs,
showed where the FS/128 rise goes. In silence vs settles at 599.959 mV with MP carrying 5.78 pA, MN none and Gr
sourcing 6.38 pA into x. At FS/128 the means are 10.17 pA in MP and 4.00 pA in MN, so the same standing current
stays under the tone. Against a peak near 22 pA, a standing current of 0.29 of the peak cuts the rise by 4.7 dB,
which is the whole of the 4.66 dB that `levels` gives. The balance at vs in silence is:

| Branch at vs | Current |
|---|---|
| MPS2 and MPS2b, sourcing | 13.74 pA |
| MNSC and MNSCb, sinking | 9.47 pA |
| Gr's inn gate, sinking | 1.84 pA |
| clamp MCS, sinking | 0.02 pA |

It does not close by 2.4 pA, and MPS2 and MPS2b read 7.17 and 6.57 pA on the same bias, also with abstol at 1e-15 A,
so the split is not trusted to better than about 1 pA. A DC deck of rect alone at slow_cold (vs held at vcm, a DC
current into x, no Gr) gave a net current into vs of -0.23 pA at zero input and a slope near one, with 1.36 pA in
each MPS2 unit and 1.47 pA in each MNSC unit. The idle copies of rect therefore balance well on the bench's bias,
and the standing current in the channel comes from what the servo must carry at vs besides them.

The servo copies were then set to twice the steering current (MPS2, MPS2b, MNS, MNSb, MNSC and MNSCb at m=2), so a
fixed current at vs needs half the standing current in MP or MN. Cs went to 50 pF (CS1 to CS4 at m=2) to hold the
servo time constant near 0.24 ms.

| Bench, figure | Corner | Before | Attempt 1 | Limit |
|---|---|---|---|---|
| levels, track_error_db | slow_cold | 4.66 | 2.72 | -2 to 2 dB |
| levels, track_error_db | fast_hot | 1.93 | 2.00 | -2 to 2 dB |
| levels, track_error_db | typ | | 0.49 | -2 to 2 dB |
| servo, offset_mv | fast_hot | -0.081 | -0.026 | +-0.15 mV |
| servo, offset_mv | typ | 0.008 | 0.008 | +-0.15 mV |
| servo, offset_mv | slow_cold | -0.002 | 0.001 | +-0.15 mV |
| servo, overshoot_pct | slow_cold | 2.02 | 2.68 | 10% |
| servo, tau_ms | fast_hot, typ, slow_cold | 0.24 (fast_hot) | 0.24, 0.25, 0.25 | |
| rect_loop, phase_margin_deg | typ, slow_cold, fast_hot | | 57.8, 55.3, 65.2 | 45 deg |
| channel, track_db | typ | 19.5 | 19.59 | 18 to 22 dB |
| channel, select_db | typ | | 17.95 | 8 dB |

The "before" column for `levels` at slow_cold and fast_hot comes from runs on this schematic. The servo figures and
track_db before the change are those of attempt 2 of the servo offset, since `levels` at typ, `servo`, `rect_loop`
and `channel` were not rerun without the change. The servo runs also covered the twelve crossings, which stay
within 0.067 mV and 2.7%.

The commands were:

- `signoff sim signoff/dorvox.toml levels --corner slow_cold --samples 0`, the same at fast_hot and typ
- `signoff sim signoff/dorvox.toml servo --corner fast_hot,typ,slow_cold --samples 0`
- `signoff sim signoff/dorvox.toml rect_loop --corner typ,slow_cold,fast_hot --samples 0`
- `signoff sim signoff/dorvox.toml channel --corner typ --samples 0`

The change is not kept. slow_cold gained 1.9 dB but is still 0.72 dB over the limit, and fast_hot did not move
(2.00 against 1.93 dB), although its servo offset fell to a third. At fast_hot the error therefore does not come
from the current that the servo carries at vs. The same ammeter copy of the `levels` deck at fast_hot, without the
change, put 6.32 pA in MN and 2.19 pA in MP at once in silence (Gr sinking 5.05 pA), and 13.37 and 8.38 pA on
average at FS/128. The overlap of the two halves, which the servo cannot remove, sets the error there, and it needs a
wider dead band at fast_hot, which the block bench of MN at minimum length showed costs tracking at typ. At slow_cold a further halving of the standing current would need
the servo copies at four times the steering current, with Cs at 100 pF to hold the time constant.

## The 1% THD input over mismatch at slow_cold (attempt 4, kept)

G1 sees lp - b, whose swing at f0 grows with Q, so Q was lowered by the capacitors alone. `signoff sim
signoff/dorvox.toml dynamic_range --corner slow_cold` (nominal and ten samples) gave the least THD input over the
samples and `channel_ac` the Q and f0 at typ:

| Ca, Cb (um a side) | bp_q at typ | f0 at typ (Hz) | least 1% THD input, slow_cold samples (mV) | samples under 40 mV |
|---|---|---|---|---|
| 119.3, 74.7 (before) | 1.82 | 1952 | 36.5 (CI run) | 3 |
| 103.5, 84.3 | 1.40 | 1942 | 38.2 | 1 |
| 96.8, 88.3 | 1.27 | 1944 | 40.02 | 0 |
| 91.8, 92.2 | 1.15 | 1926 | 41.5 | 0 |

Ca and Cb are now 91.1 and 91.5 um a side, which brings f0 back to 1950 Hz at typ (bp_q 1.15). At 91.8 and 92.2 um,
`channel` at slow_cold kept the selectivity at 12.0 dB (limit 8) and track_db at 19.5 dB, and the dynamic range
over the slow_cold samples rose to 47.1 to 49.2 dB. The crossings of `make crossings` in doc/long_runs.md were run
with the earlier Q of 1.82.

## Host pins cut in power-down (attempt 4, kept)

With the header off, the input gates on vcm and in (about 1,500 um2) sat at 0.6 V over channels near 0 V and drew
21.6 nA from the host's vcm at fast_hot. The channel's own vcm and in now reach the pins through pin_switch, a
single PMOS (W10/L0.13 in two fingers, well on vdd) whose gate is pd. In power-down it is off by 0.5 V or more and
leaks a few picoamperes, and with pd low it is near 5 kohm at ss, 1.08 V, 0 C, so the boost charge of the clamps
settles in microseconds. A transmission gate was not used, because its NMOS would sit at VGS = 0 against the
discharged inner node.

- `sleep` at fast_hot: vcm_na went from 21.6 to -0.028 nA, and idd_na from 1.33 to 1.55 nA, of which some 0.25 nA
  is the switches' overlap and junction current from vdd into the floating inner nodes.
- dynamic_range and channel_ac build lp1 and bp2 without the channel, so at first they did not see the switches.
  Copies of both decks with the switches in front of lp1 and bp2 gave dr_db, thd1_mv and noise_in_uv within the
  fourth digit of the plain decks at typ and slow_cold, and the same f0_hz and bp_q at the three corners. Both
  decks now put pin_switch between the host's pins and lp1 and bp2 themselves, so their CI rows include it.

Two measurement faults were met on the way.

- The first wake deck read the clamped nodes where boost fell through half the supply, and printed errors of 4 to
  7 mV. The boost edge couples into vcm through the clamps' overlap, which pulls it down by several millivolts for
  about 100 ns, and the sample fell inside that kick. The deck now samples 1 us before the edge, where every
  clamped node is within 0.07 mV of the inner vcm.
- `meas avg` over a window that ends after the run returns zero and no error, so a shortened sleep run printed
  zero currents. The sleep deck now fails when the run stops before its window ends, and a test covers it.

## Sampling kickback on vdda and ncas

A sampler that resets its 1 pF to vss between samples drew the charge through the followers from vdda, and the
followers' sixteen cascodes carried the env step onto ncas. The sampler deck below, run at typ on the followers as
they were (both on vdda and ncas), put the dips at 84 mV on vdda and 16 mV on ncas, 20 ns into each window, and read
the sampled rise 1.07% high. We moved the followers' drains to a header of their own (follower_supply, W10/L1 on pd
like the analog header) and put their cascodes on a line fed from ncas through a W0.15/L10 PMOS onto 2 pF. A reset to
vdd raises env to near vdd, and the 40 nA sinks alone left env 250 mV high at the end of a 10 us window (a block deck
at typ, about 20 us to settle), so each follower got a slew boost: a diode in its drain copies its current at half
scale against one unit sink, and the PMOS that this comparison drives pulls env down only while the follower carries
under a quarter of its current. The same deck then settles within 3 us. With a 10 us window every 1 ms, `signoff sim
signoff/dorvox.toml sampler --corner typ,slow_cold,fast_hot --at reset_high=0,1` gave:

| corner | reset | sampled rise (mV) | continuous rise (mV) | error (%) | vdda dip (mV) | ncas dip (mV) | ncas largest excursion (mV) |
|---|---|---|---|---|---|---|---|
| typ | vss | 10.718 | 10.707 | +0.10 | 0.25 | 0.043 | 0.043 |
| typ | vdd | 10.720 | 10.707 | +0.12 | 0.004 | 0.019 | 0.40 (up) |
| slow_cold | vss | 8.509 | 8.504 | +0.06 | 0.25 | 0.040 | 0.040 |
| slow_cold | vdd | 8.517 | 8.504 | +0.15 | 0.004 | 0.17 | 0.30 |
| fast_hot | vss | 11.505 | 11.504 | +0.00 | 0.25 | 0.044 | 0.044 |
| fast_hot | vdd | 11.484 | 11.499 | -0.12 | 0.004 | 0.031 | 0.71 (up) |

The followers' header adds its off leakage to power-down: `sleep` at ff, 1.32 V, 70 C gives 2.13 nA against 1.33 nA
before (limit 15 nA), and 0.04 to 2.13 nA over the crossings of the three corners and of both passive corners. The
saturation margins are unchanged over the same crossings (`margins`, least 1.98 Vt at ff, 1.08 V, 70 C, and 4.30 Vt at
slow_cold). At typ `channel` gives track_db 19.54 dB, select_db 14.50 dB and a baseline ratio of 0.0037, and `wake`
gives wake_ms 2.0, ready at 2.52 ms and 0.396 uW of analog power (0.495 uW active).

Three smaller failures came up on the way:

- An NMOS pass device for the cascode line, with its gate on the supply, is only 270 kohm (W0.15/L10) and draws
  3.7 nA of gate current at fast_hot, which would shift the line. The PMOS with its gate on vss and its well on ncas
  runs in weak inversion instead, at 18 to 46 Mohm over the three corners.
- That PMOS passes only about 1 nA for a large step, so a line that starts at 0 V needed more than 1.3 ms to reach
  ncas at slow_cold in a block deck. An NMOS bypass ties the line to ncas while boost is high.
- A second channel in the sampler deck, as the continuous reference, got no ports from its sequencer ('mismatched
  XSPICE/co-simulator input counts: 3/0'), and a second `tran` in the same ngspice session failed the same way,
  because Icarus's libvvp holds one simulation in each process. The post now runs the same deck again in its own
  ngspice with the switches held closed (benches/sampler.py, continuous_run).

The new instances also moved the fixed-seed mismatch draws of the followers, because the draws follow the order of
the netlist. `signoff sim signoff/dorvox.toml channel --corner typ --samples 10` then gave track_db 19.48 to 20.23 dB
(met) and a baseline ratio of 0.0033 to 0.327, where sample 6 misses the 0.25 of envelope_baseline_mismatch. A 5 ms
copy of that sample's deck put its silent offset at 2.14 mV from the leak (envc - vcm) and 1.20 mV from the followers,
both of one sign. The same copy on the followers as they were gave 2.17 mV from the leak and 0.31 mV of the other sign
from the followers, which is the 0.18 that the row read before. The followers' own spread has not changed: the W32/L2
pair has a sigma near 0.69 mV, and a block deck at typ moved env by 0.52 mV for a 20 mV shift of the drain diode, so
the diode's own mismatch (1.1 mV sigma) adds about 0.03 mV. The row is listed in signoff/pending. The fix belongs to
the baseline budget of Gl and the followers: with the same draw scaled to a follower pair of four times the area,
this sample would still read about 0.27.

## The sequencer held by an always-on latch after ready

After ready the routed sequencer only holds pd_b and ready high and boost low, yet its cells leaked 0.82 uW at
fast_hot with en high, which put the active power at 1.33 uW there. seq_hold (xschem/seq_hold.sch) now cuts the
counter's header once ready is set: its reset-dominant latch of stacked minimum devices is set only by ready_seq
while en_core is high, and cleared by a low en, a low rst_n or its own power-on clear on vdd. It drives seq_power's
en (power_on = en and not set) and the three dig_buf buffers. The wake post simulates the routed cells behind the
cut header with seq_power, seq_hold and the buffers in the state after ready (`benches/seq_supply.py`, after_ready).
`signoff sim signoff/dorvox.toml wake --corner typ,slow_cold,fast_hot` gives:

| corner | sequencer after ready (uW) | active power (uW) |
|---|---|---|
| typ | 0.0012 | 0.385 |
| slow_cold | 0.0003 | 0.304 |
| fast_hot | 0.0099 | 0.525 |

Three failures were met on the way:

- The post first read ready_ms_from_ramp at ready's first high sample. A latch forced set at the start shows ready
  high for under 1 ns before its power-on clear acts, which read as 0 ms. ready is now read where it rises for good,
  and the time that it spends high before that is printed apart (early_ready_us).
- A latch-set run of the whole startup deck did not start at slow_cold or fast_hot ('Too many iterations without
  convergence' or 'timestep too small' at the first point), with the supply up or at half its level at the start,
  and with the latch's nodes set against or with the power-on clear. The set latch is therefore shown by its own
  short bench, seq_start (wake_ctl alone), with the cut vddl domain set to 0 V at the start and rshunt at 1 Tohm,
  as in seq_supply. It runs in about 20 s at every corner.
- The power-on clear was first charged through eight W0.15/L10 PMOS in series into 14 um of cap_cmim. `startup` at
  the crossings (`signoff sim signoff/dorvox.toml startup --corner typ,slow_cold,fast_hot --at temp=0,70 --at
  vdd=1.08,1.32`) then stopped with 'timestep too small' at 8 of the 12 points, 43 to 60 us into the ramp, where
  vdd passes 0.57 to 0.65 V and the chain starts to conduct. The same deck without that chain ran to its end, 1 fF
  or 5 fF of wire load on each node inside the chain did not help, and rshunt = 1 Tohm helped only with the 1 fF
  loads. Two W0.15/L10 in series into 24 um of cap_cmim (release at 0.50 to 0.71 V on the ramp, 1.3 to 2.6 us
  after a step) stopped at 6 of the 12 points, and also at the nominal typ and fast_hot corners of the locked
  startup row, so the eight-device chain was put back. The deck had lost its .ic of seq_hold's nodes with the move
  of the latch-set run to seq_start, and then stopped at typ as well (55 us in). With q, q_b and por set to 0 V at
  the start, as the supply is, typ, slow_cold and fast_hot run again. The crossings were not rerun with it and are
  listed in signoff/pending (startup_crossings).
- The eight-device chain raises the supply current of the routed sequencer with en low (`python3
  benches/seq_supply.py`) from 0.05, 0.03 and 0.49 nA to 0.98, 0.26 and 5.74 nA at typ, slow_cold and fast_hot,
  through gate tunnelling from the chain's channels into its grounded gates (12 um2 of gate at full VGS, which left
  por 2 to 8 mV under vdd). seq_hold alone draws 0.86 nA at typ and 5.2 nA at fast_hot in power-down (an operating
  point of the cell alone), and would draw 0.25 and 2.8 nA with two devices. It stays inside the 10 nA rows.
- `.csparam supply` in the startup deck took the name of the deck's own `let supply`, and ngspice then wrote no
  waveform. It is vdd_level now.

## Release of the routed sequencer on the cut supply

The release transient of the routed cells on the header's vddl stops with 'timestep too small' at the first edge
(signoff/pending, sequencer_release). With seq_hold in place it was tried again at typ with
`python3 benches/seq_supply.py --release=VARIANT typ`:

| attempt | change | figure |
|---|---|---|
| 1 | seq_hold and the cut in the deck, as built (plain) | stops at 0.2103 ms, 0.5 us after the en edge, on node _09_ |
| 2 | 2 pF more on vddl (decoupled) | past the en edge, pd_b at 28.9 us and boost for 1.0 clock period (2 in the RTL), then stops at 0.529 ms on node _09_ |
| 3 | charge tolerance 0.001 fC and trtol 1 (chgtol) | past the en edge with no stop, but at 0.636 ms after 19 min of CPU when it was stopped by hand, so a whole release would take about 2 h |

## The three changes together

The pin switches, the followers' own supply and seq_hold were first run together in one `make check`.

- `sleep` found no operating point at tt, 1.08 V, 0 C and at ss, 1.32 V, 0 C (every node NaN after gmin and source
  stepping and the transient fallback). A nodeset of seq_hold's latch and power-on clear, a single device in place
  of the clear's chain, a smaller gmin, trapezoidal integration, KLU and more iterations did not help at ss,
  1.32 V, 0 C, a ramped supply stopped 58 us into the ramp, and 0.1 fF on every node (cshunt) mended that point but
  broke ss, 1.08 V, 0 C. With 1 fF on every node the deck runs at the three corners, the twelve crossings and both
  passives corners (`sleep`, and `signoff sim signoff/crossings/dorvox.crossings.toml sleep` at
  slow_best_passives and fast_worst_passives). The worst power-down current is now 7.60 nA at ff, 1.32 V, 70 C,
  of which some 5.7 nA is the gate current of seq_hold's power-on clear and 0.8 nA the followers' header.
- `startup` settled in 1.06 ms at slow_cold, over the 1 ms of the locked row. After the supply ramp the followers'
  cascode line charged from ncas through its W0.15/L10 PMOS, which conducts far less at ss and 0 C than the
  18 to 46 Mohm of its settled state, and the boost bypass had closed before ncas itself had settled. The bypass is
  now driven by ready_b, a new port of wake_ctl, so the line is tied to ncas from power-down until ready and opens
  only when the host starts to sample. settle_ms is 0.33, 0.56 and 0.25 ms at typ, slow_cold and fast_hot.
- With 1 fF on every node in `startup` too, the ramp stops at 4 of the 12 crossings (ss 1.32 V 0 C, ss 1.08 V 70 C,
  ff 1.32 V 0 C, ff 1.08 V 70 C), from 6 of 12 with the nodes of seq_hold set alone. Where it runs, settle_ms is
  0.25 to 0.56 ms (signoff/pending, startup_crossings).
- The new instances change the order in which the fixed-seed mismatch draws reach the devices, so every sample
  draws new offsets for the leak and the followers. Over the ten samples at typ the silent env - env_ref over the
  FS/2 rise now spans 0.007 to 0.286, with samples 5 and 7 over 0.25 (0.028 to 0.181 before, on other draws of
  the same spread). The fix lies in the baseline budget of Gl and the followers, with the envelope work that follows
  (signoff/pending, envelope_baseline_mismatch).

## Operating points and supply ramps with seq_hold (R34, R35)

The sleep deck at ss, 1.32 V, 0 C was taken apart with ideal sources on suspect nets, one group at a time, and
the transient fallback alone (`optran 1 1 1 100n 10u 0`, about 20 s a try). With the channel's own vcm and in,
vddf, vdda, vddl and the filter's state nodes all held, the plain .op converged without stepping. Leaving out any
one group but vdda still converged, and vdda and vddl together were enough, while 1 pS from every node to vss
did not help. So the cause is the two supply domains cut by an off header, vdda and vddl, which float in
power-down. The kit's PSP model (psp103.va) adds only 1e-15 S across each channel and limits no junction voltage,
so at 0 C such a domain hangs on femtosiemens and Newton's steps on it run into the junction exponentials.
Replacing the whole of seq_hold with sources also cured that deck, and holding por_ok with a source, or replacing
the clear's inverters with a smooth source, let the four failing supply ramps run.

Fix, as built:

- An NMOS on each cut supply (vdda in bias and vddf in follower_supply on pd, vddl in seq_power on en_b) holds it
  at vss whenever its header is off. The channel's own vcm and in and the filter's state nodes get no pull-down:
  holding them with sources changed nothing in the sleep deck, and a pull-down on the inner vcm or in would put
  the pin switch's off leakage on the host's pins. sleep then finds a true operating point (gmin or source stepping, no
  transient fallback) at 11 of the 12 crossings without cshunt, but not at tt, 1.32 V, 0 C, so sleep keeps its
  1 fF on every node, with which all 12 run. startup has lost its cshunt.
- seq_hold's power-on clear is a PMOS diode (W0.15/L10) into the 14 um cap_cmim, with a keeper that takes por to
  vdd once the first inverter has switched. No gate of the clear but the keeper's (W0.15/L4) and two minimum
  devices' sees the supply in standby, against 12 um2 before.
- Off leakage at ff, 1.32 V, 70 C of a W0.15 device with the supply across it (one .op, `sg13_lv`): NMOS 0.29,
  1.45, 3.3, 3.7 and 3.0 nA at L = 0.13, 0.25, 0.5, 1 and 2 um, two minimum NMOS in series 0.089 nA and three
  0.054 nA; PMOS 0.40, 0.18, 0.069, 0.031 and 0.016 nA at the same lengths, two minimum PMOS in series 0.114 nA.
  A minimum gate at full bias passes 9 pA (NMOS) and 5.6 pA (PMOS). The NMOS leaks more when longer (reverse
  short-channel effect), so a W0.15/L1 NMOS in the clear's second inverter first carried 3.7 of seq_hold's
  4.95 nA. Every seq_hold PMOS that is off in power-down with the supply across it is now one device 1 um long,
  and every such NMOS network two minimum devices in series, but for the clear's inverters (below).

The supply ramp of `startup` stopped with 'timestep too small' where the clear switches (por_b falling, vdd 0.6
to 0.9 V), and the points where it stopped moved with every change of the clear. Each attempt was run with
`signoff sim ... startup --at temp=0,70 --at vdd=1.08,1.32`, at the three corners (12 points) or at the seven
corners of signoff/crossings/dorvox.crossings.toml (28 points):

| attempt | change | figure |
|---|---|---|
| 1 | diode and keeper clear, inverters of two devices in series, pull-downs on vdda, vddf and vddl | 10 of 12 ramp through (300 us runs) |
| 2 | single-device inverters | 10 of 12 |
| 3 | 2 fF of estimated wire load on por_b | 24 of 28 (300 us runs) |
| 4 | trapezoidal integration (not kept) | 24 of 28, other points |
| 5 | keeper 4 um long, for seq_start (below) | 9 of 12 (3 ms runs) |
| 6 | KLU in place of Sparse 1.3, 10 fF of estimated wire load on por_b and por_ok | 28 of 28 (200 us runs) |
| 7 | as 6, with the leakage changes of R35 (second inverter's NMOS two in series, keeper two minimum PMOS in series, M10 0.3 um wide; kept) | 28 of 28 run to the ready count (3 ms runs): ready 2.574 ms after the ramp, never early, two periods of boost, settle_ms 0.24 to 0.56 |

KLU alone (attempt 6 with 2 fF) still stopped at 6 of 28, at the same instants as Sparse, and the wire loads
alone at 3 of 28; together they ramp through everywhere. A few more iterations of Newton (itl4 = 100) and a
smaller pivot tolerance changed nothing. The estimated loads stand for the routing of por_b and por_ok across the
latch, which the schematic did not count before.

seq_start sets the latch and empties the clear's capacitor at a supply step. With a keeper of 0.13 or 1 um the
keeper filled por before the first inverter turned it off at typ, and with 4 um at fast_hot, when the first step
was 0.1 us, so the race of a few ns was settled on either side from corner to corner. The bench now starts with a
0.1 ns step (`tran 1n ... 0 1u`), and the latch is cleared at every corner (ready 2.51 ms after the step).
seq_start also lost its rshunt, because vddl now has its own pull-down.

The wake and sampler decks then still found no operating point at some 0 C points (wake at ss, 1.32 V, 0 C with
best-case passives; sampler at ss, 1.32 V, 0 C and at tt, 1.08 V, 0 C). Holding the sampler's held nodes or env and
env_ref with sources did not help, KLU cured the sampler but not wake, and any change of the circuit moved the
failing points, so both decks take the 1 fF on every node that sleep has kept since seq_hold went in. With it
sleep, wake, the sampler (both resets) and startup run at all 28 points of `make crossings` (doc/long_runs.md).

### The sequencer's domain in power-down (R35, open)

`seq_flow` prints the supply current of the routed cells, seq_power, seq_hold and the three buffers with en low
(`benches/seq_supply.py`). At ff, 1.32 V, 70 C:

| attempt | change | figure |
|---|---|---|
| 1 | clear without the chain (diode and keeper), off PMOS and NMOS two in series, one W0.15/L1 NMOS in the second inverter | 4.95 nA in seq_hold alone (.op of the cell), 3.7 nA of it the long NMOS |
| 2 | off PMOS one device 1 um long, off NMOS two minimum devices in series | 1.74 nA (.op of the domain) |
| 3 | second inverter's NMOS two in series, four networks three deep, keeper two minimum PMOS, header 2 um long | 1.28 nA in CI, 0.25 nA of it the buffers |

The rest is spread thinly: about forty minimum gates at full bias pass 5 to 9 pA each, and each NMOS network that
is off with the supply across it passes 0.05 to 0.09 nA. A 4 um header saved 0.04 nA more and the delay PMOS on a
well at vdd nothing. The 1 nA budget would need fewer gates in the always-on domain, not longer devices.

### Baseline over mismatch after the pull-downs

The pull-downs on the cut supplies and the new devices of seq_hold move the fixed-seed draws again, and the silent
env - env_ref over the FS/2 rise now spans 0.040 to 0.203 over the ten typ samples, inside 0.25 (CI on 03b8db8).
The spread of the leak's and followers' offsets is unchanged, so the margin of R37 is still to be built.

### levels at the crossings

`make crossings` ran levels at the 28 points for the first time on this channel. It finds no operating point at
tt, 1.32 V, 0 C and at ss, 1.32 V, 0 C with best-case passives ('Transient op failed, timestep too small'), like
wake and the sampler before they took 1 fF on every node. A copy of each failing deck with that 1 fF finds its
operating point (gmin stepping at the first, the transient fallback at the second), so levels takes it too, and
both points then run to their end (doc/long_runs.md).
