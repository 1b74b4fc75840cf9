# Design failures

Each note gives what failed, its cause and its fix, or says that it is open. Figures are from the schematic unless a
note names the extraction, and the bench or command that made them is named. The longer run-by-run accounts are in
the history of this file (`git log -p doc/design_failures.md`).

Rows still open are listed in signoff/pending. Their notes, and every note recorded as open, count their attempts in
a table.

## gm_dd and the filter

### Linear range lost to DIBL

With one PMOS mirror the inp drain sat on the mirror diode (about 0.9 V) and the inn drain on vcm, and `gm_linear`
gave 25.6 mV at typ against the 50 mV of equation (4) at kappa 0.81. With an ideal mirror the pair gave 62 mV with
both drains at one voltage and 20 mV with them 0.3 V apart.

- **Cause.** Drain-induced barrier lowering in the 2 um input devices makes the pair asymmetric.
- **Fix.** Both drains sit on matched PMOS diodes, and the output is the difference of two PMOS copies, one turned
  by an NMOS mirror.

### A hump in gm at m = 0.5 by unit count

With each diffusor half of an input device, gm rose by 5% towards 36 mV before it fell (22 mV at typ).

- **Cause.** The diffusors run at VDS near 0 and lack the DIBL boost of the saturated input devices, so their
  effective strength is below half.
- **Fix.** A width sweep in `gm_linear` chose 5 diffusor fingers of 1.1 um against the pair's 8 of 1 um (67.8, 47.5
  and 44.0 mV at typ, slow_cold and fast_hot). The one-finger core below replaced it.

### The 1% THD input under FS at slow_cold

With 5.5 um diffusors the linear range was 47 mV at slow_cold and `dynamic_range` put the 1% THD input at 39.2 mV.

- **Cause.** G1 sees lp - b, which is sqrt(1 + Q^2) times lp at f0, so one cell's linear range sets the channel's
  THD input.
- **Fix.** 5.3 um diffusors move the hump towards slow_cold (53.3 mV, THD input 41.1 mV) at the cost of fast_hot
  (37.4 mV, above 35 mV). The small margin at fast_hot must be checked on the extracted core.

### The effective m followed the supply

Both drains sat one PMOS diode below vdda, so the pair's VDS, and with it the drain effect that sets m, moved with
the supply. `gm_linear` gave 74.2 mV at typ, 28.1 mV at ff, 1.32 V, 0 C, 37.5 mV at tt, 1.32 V, 70 C and 34.9 to
61.4 mV over ten samples at fast_hot.

- **Cause.** The drain effect in this model does not fall off with length as DIBL would, so the pair's VDS itself
  must be fixed. The corners also shift narrow and wide fingers differently, so m moved with the process.
- **Fix.** A self-cascode in each half, with every device of the core one 1u/4u finger. M1 (18 fingers) carries the
  input and M1c (36 fingers) stacks on its drain with the same gate, holding M1's drain at about Vt ln 3 (31 to 43
  mV over the crossings) whatever vdd is. M1c's own drain effect reaches the composite at one third. The composite
  is as strong as 12 fingers, so 6 diffusor fingers give m = 0.5 by count, with a hump of 0.18 to 0.44%. M1c keeps
  150 to 450 mV over VDSsat, and both devices stay in weak inversion (VGS - VT -0.15 to -0.23 V). The cost is 240
  um2 of gate on each input (27 um2 before) and a pole at the inner node (gm_phase_deg -1.36 to -1.61 at typ).

| attempt | change | figures | kept |
|---|---|---|---|
| 1 | pair and diffusors 4 um long at the same W/L (8 fingers of 2 um, diffusors 5 of 2.12 um) | 43.2 to 81.3 mV over the crossings, 46.5 to 82.9 mV over ten fast_hot samples. Cell supply alone (tt, 27 C) 48.0 and 72.3 mV at 1.08 and 1.32 V, gm0 5.3% apart, gm flat at 1.08 V and humped 0.6% at 1.32 V. `dynamic_range` slow_cold 38.3 mV nominal, 28.9 to 40.2 mV over ten samples (45.3 to 47.3 dB) | no |
| 1 | 6 um pair (quick crossings) | no better | no |
| 2 | self-cascodes three times a 2 um pair, 5.3 um diffusors | 20 to 27 mV (quick crossings) | no |
| 2 | as above, diffusors 5 fingers of 0.7 um | 32.4 mV at ff, 1.32 V, 0 C, 55.3 mV at ss, 1.08 V, 70 C | no |
| 2 | 4 um pair, diffusor fingers 1.4 um against 2 um | 44.7 to 61.6 mV, ff lowest | no |
| 2 | upper device 1 um long | lower device at only 1 Vt | no |
| 3 | one 1u/4u finger for every device | below | yes |

With the cell's supply alone at tt, 27 C, 1.08 and 1.32 V now give gm0 within 1.0%, and the spread left follows
temperature. Over the corners and crossings `gm_linear` gives 55.1 to 76.7 mV (lowest at 0 C, 1.08 V), gm0 100.5 to
114.1 nS and gm_phase_deg -1.52 to -1.64 (64.0 mV and 102.8 nS at typ), and 47.7 to 82.1 mV over ten samples at
fast_hot. With the diffusors in series (the planted fault) it gives 12.3, 11.3 and 14.1 mV at typ, slow_cold and
fast_hot. `dynamic_range` gives 43.6 mV, 47.9 dB and 124.3 uV at typ and 43.5 mV and 47.5 dB at slow_cold, where
samples 5 and 6 stay under FS (38.8 and 38.3 mV) and sample 7 gave no figure (see the operating point at slow_cold).
`channel_ac` gives f0 of 1951, 1762 and 2379 Hz at typ, slow_cold and fast_hot, Q 1.99 to 2.03.

### The NMOS mirror of gm_dd out of saturation at fast_hot

At ff, 70 C a W2/L8 NMOS diode carries 5 nA at a VGS near 40 mV, under 2 Vt, so its copy carried 35% more. Every
cell had 30 mV of offset or more, and `channel_ac` put f0 at 1.29 kHz with Q near 1 at fast_hot.

- **Fix 1.** A second diode stacked on the input and a cascode on the copy from that gate, so the copy sees the
  diode's own VDS. f0 came back within 2%.
- **Fix 2.** The upper W2/L8 diode still ran at 1.7 Vt, which left 6.5 mV of offset (`gm_linear` at zero input) and
  a 1% THD input of 37.7 mV at fast_hot (`dynamic_range`). Each mirror device is now two W0.5/L10 in series, near
  3.5 Vt at ff, 70 C. The offset is 0.37 mV and the THD input 63.7 mV.

### The lower pair of gm_dd's NMOS mirror when hot

`margins` put M14a, the upper device of the mirror's lower pair, at -1.27 Vt at ff, 70 C (both supplies) and 0.05 Vt
at tt, 70 C. The least margin outside gm_dd was 1.58 Vt.

- **Cause.** Its VDS is set inside gm_dd. At ff, 70 C the threshold is about 80 mV and the pair runs near moderate
  inversion (VGS 3.9 Vt), where the model's VDSsat grows with VGS as fast as the diode's VDS.
- **Fix.** The stacked cascode gives the copy its diode's VDS, so the ratio holds out of saturation too. `margins`
  prints nmos_mirror_ratio (1.0002 to 1.0048 over every corner and crossing) and leaves M14a out of min_margin_vt.

| attempt | change | figure | kept |
|---|---|---|---|
| 1 | lower pairs W0.2 in place of W0.5 | -1.34 Vt | no |
| 2 | judged by nmos_mirror_ratio | 1.0002 to 1.0048 | yes |

### Noise put the dynamic range under 44 dB

With one gm_dd a Gm, `dynamic_range` gave 181 uV and 43.8 dB at typ, since the symmetric output adds two mirrors'
shot noise. Each Gm of lp1 and bp2 is now two gm_dd with twice the capacitance (128.6 uV, 46.9 dB).

### Dynamic range stretch

The stretch row asks for 50 dB against 47.5 dB at typ (thd1_mv 41.7, noise 124.3 uV). A `.noise` run at typ (100 Hz
to 10 kHz) put 52.9% of the output noise in G2 of bp2, 19.5% each in G1 and Gq, 8.0% in lp1 and 0.04% in bias. By
device of gm_dd, the PMOS mirror M9 to M12 carries 67.5% (16.8 to 17.0% each, and each of the four in a G2 cell
4.5%), the NMOS mirror 16.5%, the diffusors 7.2%, the pair 6.1% and the tails 2.1%. By mechanism 71% is shot noise
(idid), 21% gate noise (igig, nearly all in the PMOS mirror) and 8% flicker. G2 leads because its noise reaches bp
through G1 at Ca/Cb times G1's own weight.

`signoff sim signoff/dorvox.toml dynamic_range --corner typ --samples 0`:

| attempt | change | figures | kept |
|---|---|---|---|
| 1 | G2 eight cells, G1 and Gq four (Ca 162.4 um, Cb 155.2 um) | 51.5 dB (thd1_mv 42.8, 80.9 uV), f0 1963 Hz and bp_q 1.81 (`channel_ac --at temp=27`), analog power 0.382 to 0.605 uW (about 0.70 uW with the sequencer), `model_agreement` off by 61% (limit 5%) | no |
| 2 | Ca 91.8 um, Cb 92.6 um, Q near 1.22 from 1.90 (scratch AC run) | 49.2 dB (thd1_mv 53.5, 131.1 uV) | no |
| 3 | G2 four cells, G1 and Gq two, Ca 97.7 um, Cb 123.1 um (Q near 1.44, 1954 Hz) | 49.7 dB (thd1_mv 48.9, 113.4 uV) | no |

Attempt 1 costs ten cells and about 0.03 mm2 of MIM, and the Python model (model/response.py, records.py,
mismatch.py) must carry each Gm's cell count before it can go in. Its `wake` post stopped because the routed
sequencer was not built in that tree, so wake_ms (2.0 ms) was read without the sequencer term. A lower Q (attempt 2)
also cuts the selectivity. Attempt 3 is 0.3 dB short, and `model_agreement` would fail as in attempt 1.

### The 1% THD input over mismatch at slow_cold

`dynamic_range` at slow_cold gave 36.1 to 47.4 mV over the ten fixed-seed samples (2026-12-23), three under the 40
mV of FS, and 45.3 mV nominal. Turning mismatch off (mm_ok=0) one group at a time in copies of the sample decks
showed:

- **Cause 1.** The two W1/L8 reference sinks of bias move f0 for the whole channel (sample 9: 1953 against 1713 Hz),
  so the 2 kHz tone meets more gain (30.7 against 24.1 mV at bp).
- **Cause 2.** Each cell's offset (about 3 mV input-referred at 0 C) puts G1 off centre by the offsets of Gq and G2,
  and the 60 mV swing of lp - b then makes a second harmonic (1.1% on sample 6, 0.2% nominal).
- **Fix.** Attempt 4, a lower Q set by Ca and Cb alone.

| attempt | change | figures | kept |
|---|---|---|---|
| 1 | every tail sink and both reference sinks two W2/L8 in series | 34.3 to 46.3 mV, sample 5 under 40 mV, 45.0 mV nominal, 45.9 to 47.2 dB (44.3 dB least before). `channel_ac` fast_hot f0 2124 to 2290 Hz over twenty samples (2101 to 2458 before) | yes |
| 2 | NMOS mirror at four times the area, Ca and Cb reset to Q 1.98 | 40.2 mV nominal, 33.4 to 42.6 mV | no |
| 2 | NMOS mirror at twice the area | THD at 40 mV 0.68 to 1.36% (attempt 1, 0.67 to 1.49%) | no |
| 2 | capacitor on d1 | second harmonic 0.56 to 0.31%, third up, THD at 40 mV 0.98% | no |
| 2 | PMOS mirrors at four times the area | Q 2.35 | no |
| 3 | input composites of 20, 22 and 24 fingers (m 0.47, 0.44, 0.42) | THD at 40 mV at most 1.19, 0.92 and 0.68%, but `gm_linear` 24 to 35 mV (24 fingers) and 34 mV (22) at the crossings, under 35 mV | no |
| 4 | Ca and Cb for a lower Q (table below) | no sample under 40 mV | yes |

- Attempt 1 builds both sides of the mirror alike, since a stack of W1/L8 carries about 4% less than one W1/L8 (a
  stack in the reference alone moved f0 6.6%). unit_ratio is 0.998 at typ, and the single W1/L8 sinks of the
  follower and the PMOS lines carry 3 to 5% more, which nothing needs to match. Sample 5 kept f0 5% high and Q 2.15,
  and any one group made ideal brought it within 1% of nominal, so no single device sets it.
- In attempt 2 the mirror's pole sits on one side of the cell and moves with its current, so it makes its own second
  harmonic (0.56% against 0.20% at 40 mV), and its phase raises the peak gain. Four times the area put Q at 2.17.

`signoff sim signoff/dorvox.toml dynamic_range --corner slow_cold` and `channel_ac` at typ, attempt 4:

| Ca, Cb (um a side) | bp_q at typ | f0 at typ (Hz) | least THD input (mV) | samples under 40 mV |
|---|---|---|---|---|
| 119.3, 74.7 (before) | 1.82 | 1952 | 36.5 (CI run) | 3 |
| 103.5, 84.3 | 1.40 | 1942 | 38.2 | 1 |
| 96.8, 88.3 | 1.27 | 1944 | 40.02 | 0 |
| 91.8, 92.2 | 1.15 | 1926 | 41.5 | 0 |

Ca and Cb are 91.1 and 91.5 um a side (1950 Hz, bp_q 1.15 at typ). At 91.8 and 92.2 um `channel` at slow_cold kept
the selectivity at 12.0 dB and track_db at 19.5 dB, and the slow_cold samples gave 47.1 to 49.2 dB. The crossings in
doc/long_runs.md were run at the earlier Q of 1.82.

### Centre frequency and Q

- **Cascoded bias input.** `channel_ac` gave 1890, 1711 and 2124 Hz at typ, slow_cold and fast_hot (1998, 1850 and
  2399 Hz before) and 2265 Hz at ff, 1.08 V, 70 C (2527 Hz before). Every corner lost 4 to 9% of unit current to the
  bench reference's 1 GOhm, because the iref pin now sits at 0.41 to 0.90 V (0.06 to 0.19 V before). The typical
  peak fell under the 1.94 to 2.0 kHz window, and ss, 1.32 V, 0 C was at 1594 Hz.
- **Self-cascoded gm_dd.** The peak was 1845 Hz at typ and 1604 to 2142 Hz over the corners and crossings, because
  the bias no longer runs high when hot and the inputs add gate capacitance. C1, Ca and Cb scaled by 0.951 in area
  put it at 1939 Hz, the low end of the window, since mismatch spreads further up than down. The range is then 1686
  to 2249 Hz over corners and crossings and 1602 to 2458 Hz over twenty samples at each corner, a sigma of about 79
  Hz, twice the plan's budget, which leaves the fast corner 42 Hz of margin.
- **Extracted gm_dd.** The drawn cell (layout/gm_dd.tcl, 174 x 75 um) carries 1.46 pF of wiring (d1 190 fF, d2 260
  fF, s1 and s2 230 fF each), and its phase at 2 kHz goes from -1.63 to -2.77 degrees. `channel_ac` gave 1827, 1627
  and 2067 Hz, Q near 2.11 and a peak gain of 0.84 (0.78 before). C1, Ca and Cb at 94.4, 124.7 and 71.5 um a side
  gave 1954 Hz and Q 2.02, but the extra lag raised the peak gain and the THD input fell to 39.2 mV at typ. With Q
  1.82 (Ca 119.3, Cb 74.7 um) it was 41.7, 42.7 and 50.3 mV at typ, slow_cold and fast_hot, selectivity at least
  12.8 dB.

The extraction's 158 single fingers a copy made `dynamic_range` take 16 minutes against 100 s.
layout/merge_fingers.py folds parallel fingers into one device each, keeping every wiring capacitor (147 s a run).

## Bias and start-up

### The bias mirror at fast_hot

At ff, 70 C the bias block's input diodes ran at 2.1 Vt, so the unit current was 7% high (10% for PMOS units) and f0
at fast_hot 2357 Hz. The reference now enters two cascoded tail units (below).

### The cascoded bias input

A plain wide-swing input cannot work. At ff, 70 C a W1/L8 sink carries 5 nA at a VGS of 45 to 60 mV, far below the
0.35 V that the cascode's drain needs, and four W0.15/L10 NMOS followers in series pass 5 nA at 0.14 V. The loop
runs from the reference cascode's drain (a, 0.41 to 0.90 V) through an NMOS follower and a PMOS diode to nbias, with
1 pF on a as the dominant pole. Failures on the way:

- Stacked unit diodes put the sinks' VDS anywhere from 2 to 8 Vt. ncas became the VGS of a W0.15/L20 diode at five
  PMOS units, and the tail sinks' VDS was then 5.8 to 8.0 Vt (`margins`).
- With no cascode on the NMOS unit feeding the PMOS diodes, its drain sat at 0.5 V against the sinks' 0.2 V and the
  PMOS unit came out 23% high (`margins`, typ). It is cascoded on ncas, and a W0.15/L10 start-up device (Mst) from
  pcas to ncas conducts while ncas is below nbias.
- Four PMOS units on the ncas diode left the follower sink at 3.19 Vt at slow_cold, six left its cascode at 3.42 Vt,
  and five (3.75 and 3.91 Vt) stopped `wake` at slow_cold at the en edge (1.00003 ms), so four were kept.

The unit current stays within 1.1% of iref/2 at every corner and crossing (unit_ratio 0.989 to 1.002).

### Saturation margins at slow_cold

`margins` at slow_cold gave 3.05 Vt for the follower's unit sink and 3.11 Vt for a gm_dd tail against 4 Vt. The row
was met at attempt 3.

- **Cause.** The sinks sit at the VDS of the bias block's diode replica, and VDSsat in weak inversion is about 4.2
  Vt. Raising ncas alone spoils the match to that diode. The follower's output env sits 15.9 Vt above ground at ss,
  1.08 V, 0 C, and its sink and cascode need 8.2 Vt each, so no choice of ncas meets the row. A wider follower lifts
  env by about n Vt ln 2 a doubling.
- **Fix.** Six PMOS units into the ncas diode (Mq5, Mq6), about 1.1 Vt more for every sink under ncas, and the
  follower at W32/L2 (4 fingers, 64 um2 of gate as before), which lowers its VGS by 0.8 Vt at slow_cold.

| attempt | change | figures | kept |
|---|---|---|---|
| 1 | longer ncas diodes (trial) | unit current up to 17% high at fast_hot | no |
| 2 | cascoded bias input, four units | 3.16 Vt (PMOS line's feeding sink), follower sink 3.19 Vt, cascode 4.47 Vt | yes, row missed |
| 2 | five units | 3.72 Vt | no |
| 3 | follower W32/L4 and W64/L4 alone (margins deck copies) | env up 0.73 and 1.46 Vt, least still 3.21 Vt | no |
| 3 | six units, W16/L4 follower | 4.30 Vt, follower cascode 3.24 Vt at ss, 1.08 V, 70 C | no |
| 3 | six units, W32/L2 follower | 4.30 Vt, follower cascode 4.12 Vt there | yes |

After attempt 3 (`signoff sim signoff/dorvox.toml margins --corner slow_cold`, also fast_hot and typ) the least
margin is 4.30 Vt at slow_cold (3.21 before, with the follower sink at 3.32 Vt, gm_dd's tails at 3.39 Vt, the
follower cascode at 6.43 Vt and env 18.1 Vt above ground, 3.57 to 4.46 Vt over its crossings), 1.98 Vt at fast_hot,
inside the bias block and unmoved (1.97 before, the reference cascode falling from 3.48 to 2.31 Vt at ff, 1.08 V, 70
C), and 3.95 Vt at typ. sink_saturation is met at every corner run, the unit current stays within 0.5%, and `wake`
at typ gives active_uw 0.494 (0.481 before). `wake` at slow_cold and the other benches were not rerun.

### Start-up settling and the ready edge

With ready 2.5 ms after en, the first clean-clone run put `startup.settle_ms` at 2.57 ms at all three corners (limit
1 ms).

- **Cause.** The ready buffer's edge drew 4.2 uA of charging current for 10 ns, which crossed the 5% band of the
  supply current. nbias and pbias had settled long before.
- **Fix.** The supply current is averaged over one period of the 32.768 kHz clock first (benches/waveform.py,
  running_mean, with tests). At typ settle_ms is 0.33 ms (`signoff sim signoff/dorvox.toml startup --corner typ`).

### The followers' cascode line at start-up

With the pin switches, the followers' supply and seq_hold together, `startup` settled in 1.06 ms at slow_cold.

- **Cause.** The line charged from ncas through its W0.15/L10 PMOS, which conducts far less at ss, 0 C than settled,
  and the boost bypass opened before ncas had settled.
- **Fix.** The bypass is driven by ready_b, a new port of wake_ctl. settle_ms is 0.33, 0.56 and 0.25 ms at typ,
  slow_cold and fast_hot.

## Rectifier and envelope

### Ringing and compensation of the rectifier's loop

The amplifier holding x at vcm oscillated at -0.5 nA until 73 fF went on its output g. 50 pA steps then still rang
(21 to 34% overshoot), and at full scale x left vcm by up to -190 and +145 mV at slow_cold (rect block benches, not
in CI). The envelope stayed linear (track_db 19.9 to 21.6 dB). `rect_loop` breaks the loop at the amplifier's
reference input with the servo open and a DC current into x.

- **Cause.** One pole at g and one at x, which moves with the steering current (gm/Cx). Over a span of currents the
  square of the amplifier's DC gain (about 40) wide, both sit below unity gain, and the 50 pA ringing lies in it.
- **Fix.** CG returns to q, a W0.5/L8 NMOS diode on a 1/8 copy of a2's current. Its 1/gm (about 80 Mohm) puts a zero
  below the crossover, q moves against x, and no charge is taken from x. CG2 (60 fF) holds the margin at the FS
  peak, and a second 5 nA tail doubles the slew of g.

| attempt | change | figures | kept |
|---|---|---|---|
| 1 | CG to vss | 66 to 72 deg at the FS peak, 54, 78 and 26 deg quiescent at typ, slow_cold and fast_hot, 20 to 38 deg from 1 pA to 0.5 nA | no |
| 2 | 10 fF Miller, g to x (block bench) | 54 deg or more, but FS/2 over FS/128 error 0.95 to 7.9 dB at typ and 0.04 to 21 dB at slow_cold | no |
| 2 | 3 fF Miller | 40 deg, error 2.2 to 2.8 dB | no |
| 3 | class AB gates with a floating diode stack, 10 fF Miller (block bench) | 62 deg or more, quiescent 0.2, 0.5 and 5 pA, error 4.0 dB at typ and 10.9 dB at slow_cold | no |
| 4 | lead compensation | least 48.1 deg at typ, 56.8 deg at fast_hot, 46.5 deg at slow_cold where FS/256 sourcing did not converge | yes |
| 5 | CG 15.5 to 30 um a side, for the extracted Gr | 55.3 to 65.2 deg | yes |

A Miller capacitor takes Cc times the g swing across the dead band out of the input charge at each zero crossing,
and in class AB g still travels some 0.2 V. With the extracted gm_dd, Gr's wiring at x moved the second pole down
and the least margin fell to 38.8, 41.2 and 39.6 deg at slow_cold, typ and fast_hot (59 deg before at slow_cold). CG
of 10, 15.5, 22 and 30 um gave 33.8, 38.8, 47.0 and 55.3 deg at slow_cold, and `channel` keeps track_db at 19.9 to
21.4 dB with 30 um.

### The rectifier's loop with the servo closed (open)

`rect_loop` opened the servo (vs held at vcm) and biased the rect from ideal sources, so it measured the
amplifier's local loop alone (57.8, 55.2 and 65.2 deg). On the channel as drawn, with the servo closed through vs
and Gr, the silent state gives 18.5 deg at typ (1.13 kHz), -50.4 deg at slow_cold (272 Hz, its transient hunts) and
49.6 deg at fast_hot; at slow_cold .op does not find the FS/256 sourcing state, so the bench gives no figure there.

- **Cause.** The servo's copies of the currents of MN and MP drive vs, Gr's inverting input, so the servo closes a
  second loop through the same gates. In silence the steering devices carry under 1 pA and the loop crosses at
  0.27 kHz (slow_cold) to 4 kHz (fast_hot), while Cs/Gr (0.25 ms) put the servo's integrator at 650 Hz.
- **Not fixed.** A slower servo mends the margin but costs the FS/128 tracking, held at typ and fast_hot today:
  attempt 7 (commit 7ff89e9) gives 53.1, 49.6 and 66.3 deg, and `levels` then gives track_error_db 2.26, 9.51 and
  3.58 dB at typ, slow_cold and fast_hot (0.59, 4.60 and 1.995 dB now). The circuit stays as it is.

Attempt 7 ran with `signoff sim`; the others on copies of signoff's run decks with the rect's netlist edited, at
typ and, where they passed there, at slow_cold and fast_hot (least margin, its state in brackets). FS/128
tracking is a short deck at typ (silence, FS/128 and FS/2 for 4 ms each; 0.59 dB on the present circuit).

| attempt | change (Cs, CG, q copy, tail units, CG2) | typ | slow_cold | fast_hot | FS/128 tracking at typ | kept |
|---|---|---|---|---|---|---|
| 1 | Cs 50 pF | 33.9 (silent) | | | | no |
| 2 | Cs 100 pF | 41.3 (silent) | | | | no |
| 3 | CG twice | 18.3 (silent) | | | | no |
| 4 | 1/16 copy | 32.2 (silent); FS 50.2 | | | | no |
| 5 | Cs 50 pF, 1/32 copy, CG2 four times | 39.5 (FS/16) | 34.1 (FS/256) | 59.8 | | no |
| 6 | Cs 100 pF, CG twice | 46.4 | none (silent .op lost) | 66.6 | | no |
| 7 | Cs 75 pF, CG three times, 1/10 copy | 53.1 | 49.6 | 66.3 | 2.21 dB | no, tracking |
| 8 | Cs 50 pF, CG three times, 1/10 copy | 53.1 | 9.3 (silent) | | | no |
| 9 | Cs 75 pF, four tail units, CG2 twice | 39.5 (silent) | 57.8 | | 1.49 dB | no |
| 10 | Cs 50 pF, four tail units, CG2 twice | 36.7 (silent) | 57.8 | 53.2 | | no |
| 11 | as 7 with four tail units and CG2 twice | 50.2 | | | 2.09 dB | no, .op not found at slow_cold |

Cs alone moves the tracking (75 pF 2.06 dB, 50 pF 1.43 dB), though the FS/128 rise holds from 2 to 12 ms of tone,
so it is no settling; why was not shown. Left to try: a servo whose speed does not set the small-level tracking.

Numerics: a nodeset on x (nearly floating in silence) sent .op at slow_cold to the bias's dead state, and the FS/256
sourcing state of attempt 7 needs 1e17 ohm of rshunt on every node (1e15 and 1e16 ohm moved the silent point 1.8 to
2.4 mV of vs away from the transient's). With attempt 7 at the slow_cold crossings the deck gave 49.6 deg at
1.08 V, 0 C; at 0 C, 1.32 V and 70 C, 1.08 V the wake-up run stopped on iref ('timestep too small'), and at 70 C,
1.32 V the silent state left x 81 mV from vcm, which the post refuses.

### The amplifier's NMOS mirror copied high at fast_hot

With MA9 and MA10 at W0.5/L2 the m1 diode ran near 2 Vt, so x sat 32 mV under vcm (`rect_loop`, fast_hot). At L8, x
sits within 13 mV of vcm in every state.

### Leakage into envc at fast_hot

At ff, 70 C an idle W0.3/L10 NMOS passes about 0.7 nA, so MNCa and MNCb put about 1.3 nA on pp and MPE2 copied it
into envc (1.37 nA at fast_hot, 62 pA at typ, DC bench). A copy at the diode's own VDS left 835 pA, since the
cascode cannot reach a near-zero VDS. Two replica units under matched cascodes now draw the same current from envc,
through a minimum switch on pd_b. The leak is 47 pA at fast_hot and 2.6 pA at typ, and the silent env - env_ref at
fast_hot 0.61 mV (10.8 mV before, `channel`).

### The envelope's swing against one sample's noise

Read once a frame, one sample of env - env_ref carried about 112 uV rms against a rise of 21 to 34 mV at the 1% THD
input, because the plain-pair leak (Gl near 81 nS, linear range near 62 mV) held the envelope's swing. Lowering Gl
by its tail current alone would have put the envelope 29% above the straight line at 60 mV (DC sweep of the leak
with its output on its inverting input, outside CI), so the leak's linear range had to widen. The fix is a leak
whose pair sits on two stacked diodes a side, in the same three-mirror form, with Cenv cut from 29 to 8 pF.

| attempt | change | figures (DC sweep of the leak, typ / slow_cold / fast_hot) | kept |
|---|---|---|---|
| 1 | a single-mirror leak on degenerated pair (five devices) | the input device with the output on its gate sees VDS = VGS, 22 mV at ff, 70 C; offset current -1.2 nA (-22 mV) at fast_hot | no |
| 2 | one diode a side in the three-mirror leak | Gl 40.6 / 43.3 / 44.4 nS, 7.2 to 8.2% above the line at 60 mV | no |
| 3 | two diodes a side, pair and diodes W16/L32 | Gl 29.3 / 28.7 / 38.1 nS: the diodes' VGS falls to 39 mV at fast_hot, so the degeneration weakens, and the channel's ripple at FS/2 rose from 18.3 to 25.4% at fast_hot (`channel`) | no |
| 4 | two diodes a side, pair W32/L16 and diodes W8/L64 | Gl 25.2 / 26.2 / 25.2 nS, 2 to 3% above the line at 60 mV, c at 0.25 V at slow_cold | yes |
| 5 | Cenv 9 pF, Cenv/Gl 0.36 ms as before | `wake` 1.75 / 2.25 / 1.75 ms, the 2 ms stretch missed at slow_cold by one window (-3.3% at 2.0 ms); ripple 16.2 / 15.8 / 19.2% | no |
| 6 | Cenv 8 pF, Cenv/Gl 0.31 ms | `wake` 1.75 / 2.0 / 1.75 ms; ripple at FS/2 17.8 / 17.4 / 21.4% (16.4 / 16.7 / 18.3% with the plain pair), 36 / 34 / 46 samples for 1% rms | yes |

- The kit's model holds for L up to 10 um, so every long device is a series stack of units of L8 or L10.
- The degeneration raises the offset that the mirrors put on envc with the linear range. Offset times Gl over 18
  samples at typ: 74 pA for the plain pair, 91 pA degenerated on the same mirror units, 35 pA with the PMOS mirror
  at four and the NMOS mirror at six times their area. The NMOS stack's length sets its copy error when hot:
  four W2/L10 units gave -44 pA at fast_hot, eight +75 pA, six 11 pA.

### Servo offset at fast_hot

`servo` at fast_hot gave -0.31 mV (mean Gr current -35 pA over Gr) against +-0.15 mV (the earlier gm_dd gave -0.045
mV). About 15 pA of it was first put down to Gr's gate current. The row is met at the three corners since attempt 2.

- **Cause.** A deck copy with zero-volt sources at vs showed Gr's inn gate (240 um2 since the self-cascode) driving
  10.4 pA into vs (0.31 pA at typ). The idle copies MPS2 and MNS carry 674 and 684 pA, and MNS can carry the gate
  current away only through a standing steering current. The servo saw half of each half wave, and near zero the
  mirrors copy at about 1/n, so MN stood at 23.2 pA (-0.218 mV).
- **Fix.** The servo copies carry each half wave in full (MPS1b and MPS2b, sn diodes MND2 and MND2b, copies MNS and
  MNSb under two W1/L8 cascodes), so the idle leakage still cancels and the gate current needs half the steering
  current. MN stands at 9.4 pA. Cs stays at 25 pF, so the time constant halves (the datasheet's 0.47 ms is from
  before).

| attempt | change | figures | kept |
|---|---|---|---|
| 1 | `levels` at fast_hot rerun at gmin 1e-15 S, then abstol 1e-15 A | 29 dB both times, tolerance is not the cause | no change |
| 2 | servo copies carry each half wave in full | below | yes |
| 3 | MGC (W0.65/L0.45 NMOS, gate on vs, source and drain on ncas) replicating Gr's gate current | below, a full W1/L0.45 replica overshot to 0.047 mV | no |

| bench, figure | corner | before | attempt 2 | attempt 3 |
|---|---|---|---|---|
| servo, offset_mv | fast_hot | -0.218 | -0.081 | 0.010 |
| servo, offset_mv | typ | 0.003 | 0.008 | 0.009 |
| servo, offset_mv | slow_cold | -0.001 | -0.002 | -0.002 |
| servo, offset_mv | ff, 1.08 V, 70 C | 0.024 (deck copy) | 0.055 | 0.137 |
| servo, overshoot_pct | slow_cold | 0.44 | 2.02 | 2.02 |
| servo, tau_ms | fast_hot | 0.49 | 0.24 | |
| rect_loop, phase_margin_deg | fast_hot | 65.2 | 65.2 | 65.2 |
| levels, track_error_db | fast_hot | 28.9 (CI) | 2.13 | 1.72 |
| levels, track_error_db | slow_cold | 9.9 (CI) | 4.72 | |
| levels, track_error_db | ff, 1.08 V, 70 C | | 5.34 | 6.89 |
| channel, track_db | typ | 19.8 (CI) | 19.5 | |

The runs were `signoff sim signoff/dorvox.toml servo --corner fast_hot,typ,slow_cold` (and at fast_hot with `--at
vdd=1.08`), `rect_loop`, `levels` and `channel` at the corners shown. ncas follows the NMOS threshold (0.12, 0.28
and 0.41 V at fast_hot, typ and slow_cold), so MGC's channel is inverted only where Gr's gate current is large. A DC
deck with vs at 0.6 V gave 25.5, 0.50 and 0.001 pA for a W1/L1 device at fast_hot, typ and slow_cold, against 10.7,
0.34 and -0.05 pA from Gr's inn. It draws 7.4 pA at ff, 70 C and 0.10 pA at typ. Gr's gate current follows d2, one
PMOS diode under the supply, and falls to 2.5 pA at 1.08 V (drain overlap of M2c), where the replica still draws 7.4
pA, so the residual comes within 0.013 mV of the limit. A replica would need a partner node that falls below vs as
d2 rises.

### Envelope tracking at slow_cold and fast_hot (open)

`levels` reads FS/128 against FS/2 (track_error_db, limit -2 to 2 dB). The row is open, and its present figures are
in signoff/pending.

- **Cause.** The servo balances its mirrored copies, not the steering currents. In silence the copies' idle leakage
  and Gr's gate current at vs leave a standing current in MP or MN, which rectifies only part of each half wave
  against a peak of some 23 pA at FS/128 (MP 8.9 pA and MN none at slow_cold). The block bench at the channel's
  levels gave only 1.6 dB (slow_cold) and 4.7 dB (fast_hot), so part of the error comes from the channel around the
  rectifier. At fast_hot MN and MP also overlap, and the servo cannot remove that.
- **Open.** A servo that balances the steering currents themselves, or a smaller input gate for Gr, is not built.

| attempt | change | figures (`levels` unless named) | kept |
|---|---|---|---|
| 1 | first rectifier | 0.78 dB at typ, 6.3 at slow_cold, 13.9 at fast_hot | replaced |
| 2 | rectifier as built | 0.53, 6.0 and 13.5 dB | yes |
| 3 | MN W0.15/L0.13 (block bench) | 1.7 dB at fast_hot (3.0 dB with W0.3/L8), g needs 1.06 V at slow_cold and `rect_loop` finds no crossing when sinking | no |
| 4 | MN W1/L0.13 | `rect_loop` 51.9, 50.1, 60.1 deg, but 6.3 dB at typ against 0.53, silent env - env_ref 0.05 to 0.22 mV | no |
| 5 | self-cascoded gm_dd, rerun at gmin 1e-15 S and abstol 1e-15 A | 9.9 dB at slow_cold, 28.9 dB at fast_hot (CI), 29 dB on both reruns | no change |
| 6 | servo copies carry each half wave in full | 4.72 dB at slow_cold, 2.13 at fast_hot, 5.34 at ff, 1.08 V, 70 C | yes |
| 7 | MGC gate-current replica | 1.72 dB at fast_hot, 6.89 at ff, 1.08 V, 70 C | no |
| 8 | doubled servo copies, Cs 50 pF | 2.72 dB at slow_cold (4.66 before), 2.00 at fast_hot (1.93 before), 0.49 at typ | no |
| 9 | NMOS replicas of the idle copies at vs, two W0.3/L10 under cascodes (`rect_standing`) | standing ratio 2.54 at typ, 58 at fast_hot | no |
| 10 | the same with two PMOS replicas sourcing into vs (`rect_standing`) | 2.53 at typ, 58 at fast_hot, no figure at slow_cold | no |
| 11 | MP at W0.3/L0.13 (`rect_standing`) | 0.097 at typ, 0.22 at slow_cold, 4.6 at fast_hot (MN 63 pA and MP 53 pA) | no |
| 12 | MP at W0.3/L20, W0.15/L20 and W0.15/L40 (`rect_standing`) | W0.3/L20: 0.035, 0.22 and 0.20 at typ, slow_cold and fast_hot, 0.46 at ff, 1.08 V, 70 C; the narrower ones 0.23, 0.22 and 0.17 to 0.22 | not yet, `levels` not run |

- Attempts 3 and 4 attack the overlap of MN and MP at fast_hot (a few pA each against a 25 pA peak). A
  minimum-length MN leaks about five times less, but costs tracking at typ. MN is back at W0.3/L8.
- Before attempt 8, an ammeter copy of the `levels` deck at slow_cold had vs at 599.959 mV, MP at 5.78 pA, MN at
  none and Gr sourcing 6.38 pA in silence, and 10.17 and 4.00 pA at FS/128. A standing 0.29 of the 22 pA peak cuts
  the rise by 4.7 dB, the whole of the 4.66 dB. The branches at vs (MPS2 and MPS2b 13.74 pA out, MNSC and MNSCb 9.47
  pA, Gr's gate 1.84 pA and MCS 0.02 pA in) miss by 2.4 pA, and MPS2 and MPS2b read 7.17 and 6.57 pA on the same
  bias, so the split is not trusted to better than about 1 pA. rect alone balances within -0.23 pA, so the standing
  current is what the servo must carry at vs besides the copies.
- Attempt 8 set the six servo copies at m=2 and CS1 to CS4 at m=2. It gave servo offsets of -0.026, 0.008 and 0.001
  mV at fast_hot, typ and slow_cold, 2.68% overshoot at slow_cold, tau 0.24 to 0.25 ms, `rect_loop` 57.8, 55.3 and
  65.2 deg, and at typ `channel` track_db 19.59 dB and select_db 17.95 dB, with the twelve servo crossings within
  0.067 mV and 2.7%. fast_hot did not move although its servo offset fell to a third. Without attempt 8, the
  fast_hot copy had MN at 6.32 pA and MP at 2.19 pA at once in silence (Gr sinking 5.05 pA) (13.37 and 8.38 pA at
  FS/128). A further halving at slow_cold needs copies at four times the steering current and Cs at 100 pF.

- `rect_standing` (row at most 0.1) gives 0.23, 0.22, 0.32 and 0.59 at typ, slow_cold, fast_hot and ff, 1.08 V,
  70 C. It runs at an abstol of 1 fA, because the default 1 pA hid the standing current. Cause, from ammeters at
  vs at slow_cold: the copies near zero current run at a gain of up to 2.8, because their long-L diodes sit about
  one Vt above the source, and Gr's gate draws 2.4 pA from vs (a further 2.4 pA is unaccounted for). At fast_hot
  the idle copies at vs balance unit for unit (708 against 711 pA), so replicas there only unbalance them.

### Envelope baseline over mismatch

envelope_baseline_mismatch keeps the silent env - env_ref within 0.25 of the FS/2 rise over ten typ samples
(`channel --samples 10`). It is set by the offsets of the leak Gl and the two followers.

| attempt | change | figures (`channel` at typ) | kept |
|---|---|---|---|
| 1 | Gl its own cell at four times gm_dd's area, follower W16/L4 (from W4/L1) | -2.15 to +4.06 mV (-4.1 to +9.9 before) on a 7.3 to 8.6 mV rise, ratio up to 0.47, two samples over | yes |
| 2 | Gl a plain pair on one tail | 0.026 to 0.170 (sample 6, 1.86 on 10.97 mV), track_db 19.53 to 20.24 dB, select_db 17.5 to 19.0 dB. Nominal 0.006, track_db 19.59 dB, select_db 17.95 dB | yes |
| 3 | follower sinks W2/L16 | operating-point deck only, `channel` not finished | no |

- An operating-point deck (30 seeds at typ, one group drawn at a time) gave sigmas of 1.30 mV for Gl (NMOS mirrors
  1.17, pair and diffusors 0.65, tails 0.59, PMOS mirrors 0.54) and 0.89 mV for the followers (sinks 0.64, device
  0.58). Gl's current mismatch reaches envc times its linear range (near 95 mV).
- Attempt 2 cuts the linear range to about 60 mV and Gl from 105 to 81 nS, so the rise grows 1.3 times (11.5 mV at
  FS/2, 11% compression at 40 mV) and Gl's sigma falls to 1.01 mV. `wake` at typ then gives 2.25 ms (Cenv/Gl near
  0.36 ms), which misses the 2 ms stretch and meets wake_up (4 ms).
- In attempt 3 a sink's VT mismatch moves the follower one to one, so W2/L16 sinks cut the followers' sigma from
  0.89 to 0.69 mV and the total from 1.50 to 1.29 mV. Further cuts need matching inside the followers or chopping.

New instances reorder the fixed-seed draws, which moved the samples without changing the spread:

| run | baseline_ratio over ten typ samples |
|---|---|
| W32/L2 follower (saturation margins) | 0.012 to 0.267, sample 2 over (0.253 worst before), track_db 20.07 to 20.58 dB. Nominal 0.0069 (0.061 mV on 8.88 mV), track_db 19.90 dB, select_db 15.55 dB |
| followers' own supply (sampling kickback) | 0.0033 to 0.327, sample 6 over, track_db 19.48 to 20.23 dB. Nominal 0.0037, track_db 19.54 dB, select_db 14.50 dB |
| pin switches, followers' supply and seq_hold | 0.007 to 0.286, samples 5 and 7 over (0.028 to 0.181 before) |
| pull-downs on the cut supplies | 0.040 to 0.203 (CI on 03b8db8) |

It is not known whether the follower change itself moved sample 2, since its comparison run did not finish. A copy
of sample 6 put 2.14 mV of its silent offset on the leak and 1.20 mV on the followers, of one sign. On the followers
as they were it gave 2.17 mV on the leak and 0.31 mV of the other sign on the followers, the 0.18 that the row read
then. A follower pair of four times the area would still leave it near 0.27. The row is met on the present draws,
and the margin against new draws (design review R37) is still to be built.

## Sampling and followers

### Sampling kickback on vdda and ncas

A sampler that resets its 1 pF to vss drew the charge from vdda through the followers, whose sixteen cascodes
carried the step onto ncas. The sampler deck gave dips of 84 mV on vdda and 16 mV on ncas and a sampled rise 1.07%
high at typ.

- **Fix.** The followers' drains sit on their own header (follower_supply, W10/L1 on pd) and their cascodes on
  ncasf, fed from ncas through a W0.15/L10 PMOS onto 2 pF. A reset to vdd left env 250 mV high after 10 us, so each
  follower has a slew boost that pulls env down only while it carries under a quarter of its current (settles within
  3 us).

`signoff sim signoff/dorvox.toml sampler --corner typ,slow_cold,fast_hot --at reset_high=0,1` (10 us every 1 ms)
gives a sampled rise within -0.12 to +0.15% of the continuous one, vdda dips of 0.25 mV (vss reset) and 0.004 mV
(vdd reset), ncas dips of 0.019 to 0.17 mV and ncas excursions up to 0.71 mV. The header raises power-down to 2.13
nA at ff, 1.32 V, 70 C (1.33 nA before, limit 15 nA). The saturation margins are unchanged, and at typ `wake` gives
wake_ms 2.0, ready at 2.52 ms and 0.396 uW analog (0.495 uW active).

- An NMOS pass device for ncasf is only 270 kohm and draws 3.7 nA of gate current at fast_hot, so the pass device is
  a PMOS with gate on vss and well on ncas (18 to 46 Mohm).
- That PMOS passes about 1 nA, so ncasf took over 1.3 ms from 0 V at slow_cold. An NMOS bypass ties it to ncas (see
  the followers' cascode line at start-up).
- A second channel in one ngspice session got no ports ('mismatched XSPICE/co-simulator input counts: 3/0'), because
  Icarus's libvvp holds one simulation a process. The continuous reference runs in its own ngspice
  (benches/sampler.py, continuous_run).

## Power-down and the sequencer

### Clamps that tunnel in power-down

The first clamps were W0.5 L4 NMOS with the gate on pd. An NMOS gate at 1.32 V, 70 C tunnels about 4 nA/um2, so five
clamps would draw tens of nA. The clamps of lp1 and bp2 are W0.3 L0.5.

### Host current in power-down

`sleep` gave 65 to 67 nA from vcm at ff, 70 C (23 nA at tt, 7.6 nA at ss, both 70 C) against 1 nA. Met since attempt
4.

- **Cause.** Leakage as well as the switched wells. A tail stack at 0 V passes 1.1 nA at ff, 70 C, and a clamped
  gm_dd output leaks about 1 nA through its NMOS mirror. After attempt 3 the rest is gate current. An unpowered
  gm_dd draws 2.3 nA with its 240 um2 inputs at 0.6 V over channels near 0 V, and eight inputs hang on vcm and two
  on in.
- **Fix.** pin_switch, a PMOS (W10/L0.13, two fingers, well on vdd, gate pd) between each host pin and the channel's
  vcm and in. It is off by 0.5 V or more in power-down and near 5 kohm at ss, 1.08 V, 0 C when on. An NMOS would sit
  at VGS = 0 against the discharged inner node.

| attempt | change | figures | kept |
|---|---|---|---|
| 1 | no switched supply, lines to their rails (sleep deck copy, ff, 1.32 V, 70 C) | vcm -2.9 nA, idd 79 nA against 15 nA | no |
| 2 | header kept, PMOS wells of gm_dd, rect and follower on vdd | vcm 61 nA, idd 4.2 nA | no |
| 3 | clamps to vcm only while boost is high | 19.6 nA at ff, 70 C (6.3 at tt, 2.0 at ss, at most 1.4 nA at 0 C), `wake` 2.0, 1.75 and 1.75 ms | yes |
| 4 | pin_switch | vcm_na 21.6 to -0.028 nA, idd_na 1.33 to 1.55 nA at fast_hot | yes |

- The header stays, as it alone meets the idd limit (at most 3.7 nA over the corners and crossings in those runs).
- dynamic_range and channel_ac put pin_switch in front of lp1 and bp2 themselves. Their figures moved only in the
  fourth digit.
- The boost edge pulls vcm down by several millivolts for about 100 ns, so `wake` reads the clamped nodes 1 us
  before it (within 0.07 mV). `meas avg` past the end of a run returns zero without error, so the sleep deck fails
  when the run stops early, with a test.

### The standard-cell sequencer leaks far more than the channel

The routed sequencer (`seq_flow`, the kit's cell SPICE) drew 67 nA at typ and 567 nA at fast_hot with en low, the
leakage of some 25 cells, against 15 nA for the channel. Since a low en clears every flip-flop, the logic is powered
only while en is high. seq_power's PMOS header (W2/L1) feeds vddl and holds the logic's en low until vddl is up, and
dig_buf gates each output with en. `seq_flow` gave 0.05, 0.03 and 0.49 nA.

### The sequencer's current with en high

RTL draws nothing, so `wake.active_uw` lacked the sequencer. A transient of the routed cells with en high stopped
('timestep too small') at the reset release, also at reltol 1e-3, gmin 1e-10, cshunt 0.1 to 10 fF, maxord 1, rshunt
1 G, KLU, trapezoidal integration, and with 200 ohm or 1 pF in place of the header. On a source at vdd it runs with
the 0.1 fC charge tolerance, so the `wake` post simulates the cells and seq_power that way for five clock periods
and adds the power (0.0995 uW for the sequencer, 0.481 uW in all at typ).

### The sequencer held by an always-on latch after ready

After ready the cells leaked 0.82 uW at fast_hot with en high (1.33 uW active). seq_hold (xschem/seq_hold.sch) cuts
the counter's header once ready is set. Its reset-dominant latch of stacked minimum devices is set only by ready_seq
while en_core is high and cleared by a low en, a low rst_n or its power-on clear, and it drives seq_power's en and
the three buffers. `wake --corner typ,slow_cold,fast_hot` gives 0.0012, 0.0003 and 0.0099 uW for the sequencer after
ready (`benches/seq_supply.py`, after_ready) and 0.385, 0.304 and 0.525 uW active.

- A latch forced set shows ready high for under 1 ns, so ready is read where it rises for good (early_ready_us
  apart).
- A latch-set start of the whole startup deck did not converge at slow_cold or fast_hot, so the set latch has its
  own bench, seq_start (wake_ctl alone, vddl at 0 V at the start), about 20 s a corner.
- The first clear charged 14 um of cap_cmim through eight W0.15/L10 PMOS. `startup` at the crossings stopped at 8 of
  12 points where vdd passes 0.57 to 0.65 V, wire loads did not help, and two devices into 24 um stopped at 6 of 12
  and at typ and fast_hot, so the eight went back. The deck had also lost its .ic of seq_hold's nodes and stopped at
  typ 55 us in. With q, q_b and por set to 0 V at the start, typ, slow_cold and fast_hot ran. The chain's gate
  tunnelling (12 um2 at full VGS) raised the en-low current from 0.05, 0.03 and 0.49 nA to 0.98, 0.26 and 5.74 nA at
  typ, slow_cold and fast_hot. seq_hold alone drew 0.86 nA at typ and 5.2 nA at fast_hot. The clear is now a diode
  and keeper (floating cut supplies).
- `.csparam supply` clashed with the deck's `let supply`, so no waveform was written. It is vdd_level.

### Release of the routed sequencer on the cut supply (open)

The release of the routed cells at transistor level (boost for two clock periods, ready within 4 ms of en, then the
cut by seq_hold) is not shown, because the transient on the header's vddl stops with 'timestep too small'. The
channel benches run the sequencer as RTL. `python3 benches/seq_supply.py --release=VARIANT typ`:

| attempt | change | figure | kept |
|---|---|---|---|
| 1 | seq_hold and the cut, as built (plain) | stops at 0.2103 ms, 0.5 us after the en edge, on node _09_ | as built |
| 2 | 2 pF more on vddl (decoupled) | past the en edge, pd_b at 28.9 us and boost for 1.0 clock period (2 in the RTL), stops at 0.529 ms on node _09_ | no |
| 3 | charge tolerance 0.001 fC and trtol 1 (chgtol) | no stop, but only at 0.636 ms after 19 min of CPU when ended, about 2 h for a whole release | no |

### The sequencer's domain in power-down (open)

With the three changes together power-down reached 7.60 nA at ff, 1.32 V, 70 C, 5.7 nA of it the gate current of
seq_hold's clear and 0.8 nA the followers' header (design review R35). sequencer_domain_sleep allows 1 nA at
fast_hot for the routed cells, seq_power, seq_hold and the three buffers with en low (`seq_flow`,
`benches/seq_supply.py`).

- **Cause.** About forty minimum gates at full bias pass 5 to 9 pA each, and each off NMOS network with the supply
  across it 0.05 to 0.09 nA. An NMOS leaks more when longer (reverse short-channel effect).
- **Open.** The budget needs fewer gates in the always-on domain, not longer devices.

Off leakage of a W0.15 device at ff, 1.32 V, 70 C (one .op, `sg13_lv`):

| L (um) | 0.13 | 0.25 | 0.5 | 1 | 2 |
|---|---|---|---|---|---|
| NMOS (nA) | 0.29 | 1.45 | 3.3 | 3.7 | 3.0 |
| PMOS (nA) | 0.40 | 0.18 | 0.069 | 0.031 | 0.016 |

Two minimum NMOS in series pass 0.089 nA and three 0.054 nA, two minimum PMOS 0.114 nA. A minimum gate at full bias
passes 9 pA (NMOS) and 5.6 pA (PMOS).

| attempt | change | figure | kept |
|---|---|---|---|
| 1 | clear without the chain (diode and keeper), off PMOS and NMOS two in series, one W0.15/L1 NMOS in the second inverter | 4.95 nA in seq_hold alone (.op of the cell), 3.7 nA of it the long NMOS | clear yes, long NMOS no |
| 2 | off PMOS one device 1 um long, off NMOS two minimum devices in series | 1.74 nA (.op of the domain) | yes |
| 3 | second inverter's NMOS two in series, four networks three deep, keeper two minimum PMOS, header 2 um long | 1.28 nA in CI, 0.25 nA of it the buffers | yes |
| trial on 3 | header 4 um long | 0.04 nA less | no |
| trial on 3 | delay PMOS on a well at vdd | no change | no |

## Simulation numerics

### The rectifier's operating point

With rect in the circuit, .op fails and falls back to a transient. vs has no DC path of its own. It sits where the
servo's copies of a few pA balance, so its conductance is some 1e-13 S and the Jacobian is near singular. At
slow_cold the fallback stopped with envc and vs near 0 V, not a solution.

- **Fix.** The channel benches keep the fallback, since they start in power-down and read nothing before the
  sequencer has woken the channel. `rect_loop` opens the servo (vs and Gr's inputs at vcm), sets .nodeset on envc
  and x and raises itl1. itl6 (source stepping) made it worse, with a NaN quiescent point at fast_hot.

### rect_loop at slow_cold, FS/256 sourcing

With lead compensation that state did not converge (x 36 mV under vcm, Gr sourcing 17 pA), and without gm_dd's C1 to
C6 x sat 83 mV under vcm. The fallback transient runs only 10 us by default, and the rectifier moves x with pA, so x
is still moving when it stops.

| attempt | change | figure | kept |
|---|---|---|---|
| 1 | states reordered | no help | no |
| 2 | nodeset on g | no help | no |
| 3 | 50 ms fallback (`optran 1 1 1 10u 50m 0`) | -0.97 mV with or without the loads, 48.0 to 68.9 deg at 20 points including tt, 1.32 V, 0 C (356 mV under vcm before) | yes |

### The channel's operating point at slow_cold (open)

Sample 7 of `dynamic_range` at slow_cold failed its `.noise` operating point on iref, and an op-only copy failed on
1 of 30 seeds at slow_cold and none at typ (none with the earlier pairs). The self-cascodes make the point harder to
find. Recorded as open.

| attempt | change | figure | kept |
|---|---|---|---|
| 1 | itl1 raised | rescued at 1000, not at 200 or 300 | no |
| 2 | 4 fF on the inner nodes x1 and x2 | `gm_linear` failed the same way at ss, 1.32 V, 0 C | no, shared diffusion in the drawn core |

### The operating point of one sample's noise

`sample_range` takes .noise of env - env_ref at the point that the silent channel settles to. In a block deck with
pd tied low, .op failed and its transient fallback left the bias with no current at slow_cold (nbias at 7 mV,
env 488 mV under env_ref), and with the bias running, vs stops anywhere in the rectifier's dead band. The deck now
wakes the channel as the sequencer does (power-down to 50 us, boost for two clock periods, ready at 83) and settles
for 20 ms. It then sets the settled levels of nbias, ncas, pbias, pcas, vs and envc as a nodeset (alterparam),
resets, holds vs at its own level through 1 Tohm and takes the operating point with itl1 at 1000. That point gives
env - env_ref within 0.01 mV of the settled silent level at the three corners (0.738 against 0.743 mV at typ, 0.235
against 0.243 at slow_cold, 3.037 against 3.029 at fast_hot; the clean-clone run of 774affd), and the post fails
the run if the two differ by more than 0.5 mV.

### Start-up and wake at the en edge on iref

`startup` stopped ('timestep too small') on iref at the falling en edge at typ and slow_cold, and a `channel` sample
at the rising edge. `wake` at slow_cold stopped on iref 3 us after the en edge with MN at W0.3/L8 but ran at
W1/L0.13, so the rectifier only moves the numerics. Its recorded cause is iref floating between the bias block's
divert and pass switches (design review R20). That stop was recorded as open.

- **Cause.** The steering of iref changes over within nanoseconds on a 20 fF node, against a reference whose current
  depends on the node's voltage. The default 10 fC charge tolerance is the whole charge of that node at 0.5 V.
- **Fix.** chgtol=1e-16 in every bench that runs the sequencer (startup, wake, sleep, channel, levels).

| attempt | change | figure | kept |
|---|---|---|---|
| 1 | 1 pF on the bench reference | clears typ, not slow_cold | yes |
| 2 | trapezoid-order limit | fails at one corner or another | no |
| 3 | 1 pS shunt on every node | fails at one corner or another | no |
| 4 | tighter reltol | fails at one corner or another | no |
| 5 | charge tolerance 0.1 fC | clears all three | yes |

### Startup at slow_best_passives (open)

`startup` with the crossings configuration at slow_best_passives stopped at 3.00003 ms, the falling en edge, with
either bias block, so the cause lies outside it. `wake` there runs (wake_ms 2.0). Recorded as open.

| attempt | change | figure | kept |
|---|---|---|---|
| 1 | with the previous bias block | stops at 3.00003 ms | |
| 2 | with the cascoded bias input | stops at 3.00003 ms | |

### Floating cut supplies in power-down

With the pin switches, the followers' supply and seq_hold together, `sleep` found no operating point at tt, 1.08 V,
0 C and ss, 1.32 V, 0 C (design review R34).

- **Cause.** Holding nets with ideal sources (`optran 1 1 1 100n 10u 0`) showed vdda and vddl, the domains behind an
  off header, float. PSP (psp103.va) adds only 1e-15 S across a channel and limits no junction voltage, so at 0 C
  Newton's steps run into the junction exponentials.
- **Fix.** An NMOS holds each cut supply at vss while its header is off (vdda in bias and vddf in follower_supply on
  pd, vddl in seq_power on en_b). vcm, in and the state nodes get none, since a pull-down there would put the pin
  switch's leakage on the host's pins. seq_hold's clear is a W0.15/L10 PMOS diode into 14 um of cap_cmim with a
  W0.15/L4 keeper.

| attempt | change | figure | kept |
|---|---|---|---|
| 1 | latch nodeset, one-device clear, smaller gmin, trapezoidal, KLU, more iterations | no help at ss, 1.32 V, 0 C | no |
| 2 | ramped supply | stops 58 us in | no |
| 3 | 0.1 fF on every node | mends ss, 1.32 V, breaks ss, 1.08 V | no |
| 4 | 1 fF on every node | runs at every corner and crossing, worst power-down 7.60 nA | yes in sleep |
| 5 | pull-downs on the cut supplies | true operating point at 11 of 12 crossings without cshunt | yes |

wake and the sampler then still failed at some 0 C points, and levels at tt, 1.32 V, 0 C and at ss, 1.32 V, 0 C with
best-case passives. KLU cured the sampler but not wake. All three take 1 fF on every node. sleep, wake, the sampler
and startup run at all 28 points of `make crossings`, and levels at its two failing points (doc/long_runs.md).

### The supply ramp of startup with seq_hold

With 1 fF on every node the ramp stopped at 4 of 12 crossings (6 of 12 with seq_hold's nodes set alone). With the
new clear it stopped where the clear switches (vdd 0.6 to 0.9 V), at points that moved with every change. `signoff
sim ... startup --at temp=0,70 --at vdd=1.08,1.32` at 12 points or at the 28 of
signoff/crossings/dorvox.crossings.toml:

| attempt | change | figure | kept |
|---|---|---|---|
| 1 | diode and keeper clear, two-device inverters, pull-downs on vdda, vddf and vddl | 10 of 12 ramp through (300 us runs) | pull-downs and clear yes |
| 2 | single-device inverters | 10 of 12 | partly, see 7 |
| 3 | 2 fF of estimated wire load on por_b | 24 of 28 (300 us runs) | superseded by 6 |
| 4 | trapezoidal integration | 24 of 28, other points | no |
| 5 | keeper 4 um long, for seq_start | 9 of 12 (3 ms runs) | superseded by 7 |
| 6 | KLU in place of Sparse 1.3, 10 fF on por_b and por_ok | 28 of 28 (200 us runs) | yes |
| 7 | as 6, with the leakage changes of R35 (second inverter's NMOS two in series, keeper two minimum PMOS in series, M10 0.3 um wide) | 28 of 28 to the ready count (3 ms runs), ready 2.574 ms after the ramp, never early, two periods of boost, settle_ms 0.24 to 0.56 | yes |
| 8 | as 7, with 2 fF of estimated wire load on k21, the strap between the keeper's two PMOS | the three corners and their 12 crossings ramp through (7 ms runs), and 28 of 28 to the ready count (3 ms runs), ready 2.574 ms after the ramp, never early, two periods of boost, settle_ms 0.24 to 0.55 | yes |

KLU alone stopped at 6 of 28 and the loads alone at 3 of 28. The loads stand for the routing of por_b and por_ok. In
seq_start a keeper of 0.13 or 1 um filled por before the first inverter turned it off at typ, and one of 4 um at
fast_hot with a 0.1 us step, a race of a few ns. The bench starts with a 0.1 ns step (`tran 1n ... 0 1u`), and the
latch clears at every corner (ready 2.51 ms after the step). seq_start has no rshunt, since vddl has its own
pull-down.

After the new leak and Cenv, a clean-clone run of the channel without this load stopped the ramp at typ at 62.5 us
('timestep too small'), as por_b falls and the keeper turns on (vdd 0.75 V). Sparse in place of KLU, gmin 1e-15,
the default chgtol, or 0.3 to 10 fF on the keeper's inner node k21 each ran through; 20 fF more on por_b did not.
The cause is taken to be step control on k21, which had only two minimum junctions; not shown further. Fix: 2 fF
of wire load on k21 (attempt 8).
