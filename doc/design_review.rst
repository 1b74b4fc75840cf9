Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan, and a
second reading of the plan raised three more cases (S1 to S3). Each case below names its severity, the fix
and the test or run that covers it. A finding whose covering test is not built yet says so, and its part
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - Gm near 60 nS with 8 pF puts f0 near 1.2 kHz, and lp1 pulls the in-to-bp peak to 0.97 f0, so the
       slow corner and the mismatch run fall below 1.5 kHz.
     - C sized from the simulated Gm (about 100 nS a cell) so that the in-to-bp peak sits at 2.0 kHz at typ.
     - ``gm_linear`` prints gm0_ns at every corner; ``channel_ac`` at three corners and on 20 mismatch samples.
   * - R2
     - high
     - A rectifier referred to vcm turns 1 mV of offset into a track_db of 25 to 30 dB at FS/20.
     - DC servo around Gr (corner near 300 Hz, capacitor at vs), FS raised to 40 mV peak.
     - ``channel`` prints bp_offset_mv and bp_minus_vs_mv in the silent span; ``servo`` prints the mean Gr
       current over Gr (offset_mv); rows band_envelope_mismatch, servo_loop_stability and servo_offset.
   * - R3
     - high
     - With lp, bp, b and envc floating in power-down, the envelope leak slews Cenv back for about 2.7 ms.
     - Clamps to vcm on lp, bp, b, envc and vs while pd is high.
     - ``wake`` at three corners; ``make wake-rails`` (state nodes started at 0 V and at vdd, three corners) and
       ``make wake-long-sleep`` (100 ms of power-down at fast_hot), recorded in doc/long_runs.md.
   * - R4
     - high
     - With vcm at 0.6 V the input pair's sources leave no room for a tail and its cascode at slow_cold.
     - vcm chosen from the slow_cold operating points; NMOS follower.
     - ``margins`` at slow_cold (row saturation_margin, met at 4.30 Vt since six PMOS units feed the ncas diode and
       the follower is W32/L2, doc/design_failures.md attempt 3). Run by hand at vcm of 0.55, 0.6,
       0.65 and 0.7 V: the least margin, a unit sink's, moves only from 2.7 to 3.2 Vt, the follower's cascode
       falls under 4 Vt below 0.59 V, and the input pair's VDS at slow_cold shrinks as vcm rises, so vcm is 0.6 V.
   * - R5
     - medium
     - The mirror and the split tails add to the pair's 2qIb, so the noise exceeds the first budget.
     - Noise from .noise with flicker, large mirror devices, THD search to 100 mV peak.
     - ``dynamic_range`` at three corners and on 10 mismatch samples; row thd_full_scale. The noise is
       integrated from .noise with flicker. A scratch .noise at typ with the contributions by device put 67% of the
       output noise in the PMOS mirrors of gm_dd and 53% in G2 of bp2 (doc/design_failures.md, dynamic range
       stretch).
   * - R6
     - medium
     - A mirror pole of a few pF adds lag in every integrator and lifts Q above 4.
     - Mirror nodes well under 1 pF, Q trimmed by Ca/Cb from the simulated bp_q.
     - ``gm_linear`` prints gm_phase_deg, the phase of one cell's Gm at 2 kHz (-1.3 to -1.4 degrees);
       ``channel_ac`` prints bp_q at every corner (row stability).
   * - R7
     - medium
     - A model that returns the band-pass f0 starts 3% away from the in-to-bp peak.
     - The model computes the peak of the lp1 and bp2 product.
     - ``model_agreement`` at three corners: the model's peak of the lp1 and bp2 product against the transistor
       channel, within 1.1 to 1.3%.
   * - R8
     - medium
     - wake_ms on the absolute envelope lets a dead channel pass.
     - wake_ms on the rise above the settled no-tone level, with a failure when no window qualifies.
     - ``tests/test_measure.py``: known RC envelope, tone off, falling and still rising envelopes.
   * - R9
     - medium
     - ready counted after the synchroniser comes after 4 ms, and a short low pulse on en is missed.
     - Asynchronous clear, synchronous release, full restart with boost, ready counted from the en edge.
     - ``seq_bench`` (en pulses of 5, 20 and 40 us at several clock phases); rows ready_time and
       ready_after_wake from ``wake``.
   * - R10
     - low
     - A 0.25 mV DC step moves the output by 22 pA, so solver tolerance can fake a 1% change of gm.
     - gm from .ac at each DC point of the sweep.
     - ``gm_linear``. Run once by hand with s1 and s2 joined and the diffusors removed: 12.65 mV at typ,
       against 12.46 mV from equation (2) with the kappa of 0.826 that the same run's Gm gives.
   * - R11
     - low
     - A threshold difference between a diffusor and an input device moves the effective m.
     - Every device of the core is one finger size (W 1 um, L 4 um): 6 diffusor fingers against the 12 of the
       self-cascoded input device.
     - ``gm_linear`` on the extracted core in gm_dd.toml (three corners) and in the channel (three corners, twelve
       crossings, ten samples at fast_hot); the core is drawn as 120 identical fingers in common-centroid rows.
       The post of ``gm_linear`` fits equation (4) to each gm curve and prints effective_m. On the extraction, in
       the CI run of 07e6245, it is 0.448 at typ, 0.459 at slow_cold and 0.440 at fast_hot, 0.437 to 0.461 over
       the twelve crossings (near 0.46 at 1.08 V and 0.44 at 1.32 V), and 0.438 to 0.474 over the ten samples at
       fast_hot, with a fitted kappa of 0.84 to 0.85.
   * - R12
     - low
     - Envelope ripple at a 0.5 ms time constant is 5.3%, and 250 us windows cancel it only at 2 kHz.
     - 500 Hz means over whole 1 ms windows; DR from the rms of the 1% THD input.
     - ``channel`` and ``dynamic_range``.
   * - R13
     - low
     - The channel bench and the THD search are the longest CI runs, and a fault reruns its row at every corner.
     - Circuit faults aim at gm_linear.
     - CI time in the README.
   * - R14
     - low
     - In power-down the host still sinks about 11 nA of reference at 70 C.
     - Stated in the datasheet.
     - ``sleep`` prints iref_na (and vcm_na) beside idd_na.
   * - R15
     - low
     - A 0.5 ms envelope time constant alone puts wake-up past 2 ms.
     - A shorter envelope time constant (Cenv 29 pF against Gl).
     - ``wake`` at three corners (wake_up_stretch is printed).
   * - S1
     - medium
     - The sequencer is RTL in Icarus and draws no supply current, so a clock that never stops is missing
       from idd_na and active_uw.
     - The clock is gated inside wake_seq while en is low. The routed cells still leaked 67 to 567 nA, so the
       sequencer is also power-gated behind a header in seq_power, and dig_buf holds its outputs low while en is
       low.
     - ``seq_flow`` simulates the routed netlist behind the header at three corners (rows sequencer_sleep_typ,
       _slow_cold and _fast_hot). Its current with en high is added to active_uw by the post of ``wake``, from the
       routed netlist with en high from the start; the release at transistor level is pending.
   * - S2
     - medium
     - A servo capacitor that keeps its value through power-down starts near 0 V at first power-up and
       slews for over 3 ms.
     - vs is clamped to vcm in power-down, so every wake-up starts from vcm.
     - ``wake`` starts from power-down at every corner; ``servo``.
   * - S3
     - medium
     - env alone carries the follower's VGS, which moves by tens of mV over temperature and process, so the
       accelerator has no baseline.
     - A matched follower from vcm drives env_ref; every envelope row reads env - env_ref.
     - ``wake`` and ``channel``.

The landed channel was then simulated at the crossings of the supply and temperature ranges, with the passives
crossed against the transistors, over mismatch at the fast and slow corners, and through a sweep of the tone's
level. That gave R16 to R23. One more reading of the revised plan gave V1 to V4.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R16
     - high
     - gm_dd's linear range falls to 28.1 mV at ff, 1.32 V, 0 C, because both drains of the pair sit one PMOS diode
       below the supply and the drain effect, and with it the effective m, follows the supply. Over ten mismatch
       samples at fast_hot it spans 34.9 to 61.4 mV, and at slow_cold the 1% THD input falls to 28.5 mV.
     - Each input device is a self-cascode (a lower device of 18 fingers under an upper one of 36, both on the
       input), which holds the lower drain about Vt ln 3 above the source at any supply. Every device of the core is
       made of one finger (W 1 um, L 4 um), so m = 0.5 is 6 diffusor fingers against 12.
     - Rows linear_range_crossings and linear_range_mismatch_fast; thd_full_scale_mismatch_slow and
       dynamic_range_mismatch_slow; ``make crossings`` runs dynamic_range at every crossing.
   * - R17
     - high
     - Tail sinks, the lower NMOS mirror and the follower's sinks run below VDSsat when hot, and the reference diode
       at 2 Vt makes the unit current 7 to 10% high, so f0 reaches 2527 Hz at ff, 1.08 V, 70 C.
     - The reference enters a tail unit (cascode on ncas over a sink on nbias) held by a loop, so its sink sees the
       output sinks' VDS. ncas comes from a narrow long diode fed by PMOS units, so the sinks' VDS tracks Vt. The
       stacked NMOS mirror of gm_dd runs its lower pair at its diode's own VDS, so it is judged by its copy ratio.
     - Rows unit_current, sink_saturation, nmos_mirror, each also at the crossings; centre_frequency_crossings and
       centre_frequency_mismatch_fast. saturation_margin (4 Vt at slow_cold) is met (4.30 Vt).
   * - R18
     - medium
     - In power-down the host's vcm supplies 65 to 67 nA at ff, 70 C through the clamped state nodes.
     - The clamps hold the state nodes at vcm during boost only. The gate current of the large input devices into
       their unpowered channel (21.6 nA at ff, 70 C) is removed by PMOS switches that cut the channel's own vcm
       and in from the pins in power-down.
     - Rows host_current_power_down, host_current_total and their crossings, met (-0.028 and 1.47 nA at worst).
   * - R19
     - high
     - The silent env - env_ref reads -4.1 to +9.9 mV over ten samples at typ and 10.8 mV at fast_hot, against a rise
       of 8.9 mV at FS/2.
     - A replica cancels the leakage of rect's idle mirror into envc. Gl is a cell of its own (leak) at four times
       gm_dd's old area with the same W/L, and the follower device is W16/L4. Gl then became a plain pair on one
       tail, so that the mismatch of a second tail and of the diffusors no longer reaches envc, with Gr/Gl 1.3
       times its earlier value. The follower device is now W32/L2 for the saturation margin, with the same gate
       area.
     - Rows envelope_baseline at every corner and envelope_baseline_mismatch on ten samples at typ.
   * - R20
     - medium
     - At ss, 1.08 V, 0 C with best-case passives the wake bench stops at the en edge on node iref.
     - Pass and divert of iref are transmission gates driven by pd and pd_b, so one conducts at either edge. The
       bench reference has a compliance limit near the supply.
     - ``make crossings`` runs wake at slow_best_passives and its four supply and temperature points.
   * - R21
     - low
     - ready rises 3.65 ms after en, 1.5 to 2.1 ms after the envelope has settled.
     - The count is 83 cycles, so ready rises 2.52 ms after en, one 250 us window after the slowest wake-up
       measured (2.25 ms at ff, 70 C with worst-case passives in ``make crossings``).
     - Rows ready_after_wake and ready_time (``wake`` at three corners); ``seq_bench`` (ready_max_ms 2.53).
   * - R22
     - high
     - The envelope falls 6 dB short at FS/64 at fast_hot and 24 dB short at FS/256 at the extreme corners.
     - Partly fixed. The servo balances mirrored copies of the steering currents, which carry the idle mirrors'
       leakage, so a standing current sits against the peak current at FS/128. The servo copies now carry each
       half wave in full, which brought the tracking error from 20.7 to 4.7 dB at slow_cold and from 11.3 to 2.1 dB
       at fast_hot in ``levels``.
     - Row envelope_tracking on the ``levels`` bench, missed at slow_cold and fast_hot (pending).
   * - R23
     - medium
     - The amplifier that holds x rings on 50 pA steps, and its stability is not shown.
     - A phase-lead zero: the compensation capacitor returns to a diode fed by a copy of the amplifier's current, plus
       60 fF from g to vss and a second tail unit for slew.
     - Row rectifier_stability from ``rect_loop`` (quiescent, FS, FS/16 and FS/256 either way);
       servo_loop_stability.
   * - R23b
     - high
     - With the servo closed through vs and Gr, the silent loop had 18.5 deg at typ and -50 deg at slow_cold.
     - Open: a slower servo mends it but costs the small-level tracking (doc/design_failures.md).
     - Row rectifier_stability, ``rect_loop`` on the whole channel.
   * - R24
     - low
     - A model that takes HD3 from the exact third harmonic of tanh finds 1% at 25.8 mV peak (kappa 0.7, Vt
       25.7 mV), not the 25.4 mV that the specification asks of it, which is the series estimate x^2/12.
     - The model returns the series estimate and prints the exact harmonic beside it.
     - ``tests/test_model.py`` holds 25.4 mV for the estimate and 25.8 mV for the exact harmonic.
   * - V1
     - low
     - The port table had no env_ref, so the baseline budget read as a voltage the host never samples.
     - env_ref is a port with its own 1 pF load.
     - The R19 rows.
   * - V2
     - medium
     - The crossing budget was tighter than the corners it contains, and mismatch at the fast corner was unchecked.
     - The typical peak is placed at 1.94 kHz, the low end of 1.94 to 2.0 kHz, because the spread reaches further up.
     - centre_frequency_crossings and centre_frequency_mismatch_fast.
   * - V3
     - medium
     - Raising Gr/Gl by 3 puts Gl's input near 60 mV at FS, where equation (4) makes the envelope 3 to 15% high.
     - Gr/Gl kept as it was; the baseline is bought with area and the leak replica.
     - The R19 rows and band_envelope.
   * - V4
     - none
     - The reviewer took only one drain of the pair to follow the supply, from an old description of a single
       mirror. The built gm_dd has both drains on matched diodes, so both followed it.
     - Does not apply to the built design.
     - None needed.

The channel with every copy of gm_dd extracted was then loaded by a switched sampler, run at nine further
crossings, with 30 mismatch samples where CI runs 10 or 20, and through level sweeps. That gave R25 to R33. One
more reading of the revised plan gave V5 to V9. R27, R28, R30, R32 and R33 are built in later work, so their
rows below name the run that will cover them and stand in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R25
     - high
     - In power-down the host's vcm supplies 21.6 nA at fast_hot and at ff, 1.08 V, 70 C, through some 1,500 um2
       of input gates at 0.6 V over channels near 0 V, so the host supplies 22.9 nA to a powered-down channel.
     - pin_switch, one PMOS (W10/L0.13, well on vdd, gate on pd), cuts the channel's own vcm from the vcm pin and
       in from lp1 while pd is high.
     - ``sleep`` prints the current of every host pin and host_na, their sum with vdd; rows host_current_power_down
       (vcm, 1 nA) and host_current_total (15 nA), each also at the crossings. dynamic_range and channel_ac carry
       the switches too.
   * - R26
     - high
     - A sampler that resets its 1 pF to vss draws each sample's charge through the follower from vdda: vdda dips
       130 mV and ncas 20 mV at typ, and ngspice stops at the next sample at typ and slow_cold.
     - The followers' drains run from follower_supply, a header of their own on pd, and a slew boost pulls env
       down while it sits above its settled level, so a capacitor reset to vdd settles within the window.
     - ``sampler`` (whole channel, a transmission gate into 1 pF on env and env_ref, a 10 us window every 1 ms,
       reset to vss and to vdd, against a continuous run of the same deck): rows sampled_rise (2%),
       sample_vdda_dip and sample_vdda_excursion (10 mV), sample_ncas_dip and sample_ncas_excursion (2 mV), at
       every corner.
   * - R27
     - medium
     - Over 30 mismatch samples at fast_hot the linear range of gm_dd spans 35.1 to 80.6 mV, the low samples
       those with 1.8 to 3.8 mV of input offset.
     - Halves matched by area, starting with the W0.5/L10 NMOS mirror units; effective m at most 0.46 to 0.47.
       Built in later work, with the compact gm_dd layout.
     - Not built yet: rows on the linear range over ten samples at fast_hot and at slow_cold at both supplies
       (45 mV), and ``make mismatch`` with 30 samples (``signoff/pending``).
   * - R28
     - medium
     - FS/128 against FS/2 misses 2 dB at most crossings (5.6 dB at ff, 1.08 V, 70 C; 4.53 dB at slow_cold), from
       6 to 10 pA of standing steering current against a 23 pA peak.
     - Steering currents held near zero in silence (leak replica on every copy path, stacked idle units), Gr at
       most 1.5 times with Gl, Cenv and the servo capacitor. Built in later work.
     - Rows envelope_tracking and envelope_tracking_up (``levels``, stepped down and up, every corner),
       envelope_tracking_crossing and envelope_tracking_up_crossing (ff, 1.08 V, 70 C), and
       rectifier_standing_current and rectifier_standing_current_crossings (``rect_standing``, at most 0.1), all
       pending. The steering currents are not held near zero yet (doc/design_failures.md, attempts 9 to 12).
   * - R29
     - medium
     - With en high the sequencer's cells draw 0.82 uW at fast_hot, so the active power is 1.33 uW there.
     - seq_hold cuts the counter's header once ready is set and holds pd_b, boost and ready in an always-on latch
       of stacked minimum devices.
     - Rows active_power_corners (``wake.active_uw`` at most 1 uW at every corner) and sequencer_power
       (``wake.sequencer_uw`` at most 0.05 uW at fast_hot); the post of ``wake`` simulates the routed cells behind
       the cut header with seq_power, seq_hold and the buffers in the state after ready.
   * - R30
     - low
     - At FS/2 env carries 1.7 to 2.0 mV peak to peak of 4 kHz ripple on a rise of 9 to 11 mV.
     - The datasheet gives the ripple and the averaging that the host needs. Built in later work.
     - ``channel`` prints ripple_pct, ripple_mv and samples_for_one_pct (no row; 16.4%, 1.76 mV and 30 samples
       at typ). A second pole after envc is not built, so the datasheet states the ripple and the averaging.
   * - R31
     - low
     - A clean-clone ``.ci/run`` took 30.3 min; it failed where the system Python refuses pip installs, ``make
       plots`` needed matplotlib that nothing installed, and CI did not print the pending rows without a colon.
     - The Python packages go into build/venv (``make venv``). ``make plots`` installs matplotlib there. ``make
       check`` prints signoff/pending in full. The THD search of ``dynamic_range`` starts at FS and stops past
       1%, with runs of 3.5 ms (from nine runs of 6 ms), and the channel bench runs 3 ms segments, its mismatch
       samples without the off-band tones.
     - ``.ci/run`` took 21.4 min on a clean clone of caefd56 with an empty HOME and a plain PATH (README). At typ the
       shorter search gave thd1_mv 53.392 against 53.396 mV, and the shorter channel run track_db 19.548 against
       19.546 dB and select_db 14.37 against 14.50 dB, whose 500 Hz segment is 1% short of settled after 3 ms.
   * - R32
     - low
     - ``make crossings`` was recorded before Q moved to 1.15, and rect_loop and servo at the crossings were run
       once by hand.
     - Both rerun as make targets on the final channel. Built in later work.
     - Not built yet: doc/long_runs.md keeps the older record.
   * - R33
     - low
     - doc/design_failures.md holds 56 kB of narrative, so a failure's cause and fix are hard to find.
     - A note of a few lines a failure. Built in later work.
     - None needed.
   * - V5
     - high
     - A latch cleared only by a low en or rst_n can come up set when the supply ramps with both high, so ready
       comes 2.5 ms early with no boost; set from the counter's own ready, it can catch a floating output of the
       unpowered domain.
     - The latch is reset-dominant, cleared by a low en or rst_n and by its own power-on clear on vdd (a chain of
       long PMOS into a capacitor), set only by ready_seq while en_core is high, and drives the three buffers.
     - ``startup`` holds en and rst_n high through the ramp (rows ready_after_ramp, ready_low_through_ramp) and
       restarts after a low en (restart_boost, restart_ready); ``seq_start`` starts with the latch set (row
       ready_after_latch_set), and the planted fault latch_without_power_on_clear must fail it. ``startup`` stops
       during the ramp at some crossings (``signoff/pending``, startup_crossings).
   * - V6
     - high
     - At an effective m of 0.5 the 0 C linear range falls to 45 to 50 mV, the 1% THD input by about 10% and Gm
       rises 4.5%, which moves f0.
     - Effective m at most 0.46 to 0.47, capacitors resized if m moves. Built in later work, with R27.
     - The R27 rows, not built yet.
   * - V7
     - high
     - Twice Gr still leaves 2.5 to 3 dB of tracking error at ff, 1.08 V, 70 C, and three times Gr with the same
       servo capacitor puts the servo's corner at 1.9 kHz.
     - Attack the standing current; Gr at most 1.5 times, with Cs, Gl and Cenv scaled. Built in later work, with
       R28.
     - The R28 rows; rect_loop and servo rows at every corner.
   * - V8
     - medium
     - The followers' sixteen cascodes couple the env step onto ncas (about 7 mV by overlap alone), and holding
       vdda within 10 mV by decoupling alone needs 60 to 120 pF.
     - The followers' cascodes sit on ncasf, fed from ncas through a W0.15/L10 PMOS onto 2 pF, and tied to ncas
       during boost so that the line is settled at wake-up.
     - ``sampler`` prints the dips and excursions of vdda and ncas at each sample (rows above).
   * - V9
     - medium
     - The vcm switch also carries the boost clamps' charge, about 55 pC into 92 pF; at 0.5 to 1 Mohm the state
       nodes leave boost 14 to 80 mV from vcm at slow_cold.
     - A PMOS of about 5 kohm at ss, 1.08 V, 0 C, off by 0.5 V or more in power-down; no NMOS, which would sit
       at VGS = 0 against the discharged inner node.
     - ``wake`` prints vcm_internal_mv and clamp_error_max_mv 1 us before boost falls (0.07 mV at most over the
       three corners); row wake_up.

Fourth round: the channel at its pins, at skewed crossings and read once a frame
--------------------------------------------------------------------------------

The landed channel was run outside CI with samplers of its own, at the skewed-process and passives crossings, and
with wake, sleep and start-up there. That gave R34 to R40, and one more reading of the revised plan, with the
bank, gave V10 to V17. R36, R37, V15 and V16 are built with the leak on stacked diodes and the sample_range bench.
R39, R40 and V10 to V12 and V14 are built in the bank of four channels, so their rows are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R34
     - high
     - The whole channel finds no operating point at several 0 C crossings, and the supply-ramp start-up stops
       at 4 of 12 crossings, since the pin switches, the followers' header and seq_hold went in together.
     - The cut supplies vdda, vddf and vddl are held at vss by an NMOS that is on whenever their header is off.
       The clear is a PMOS diode with a keeper. startup solves with KLU, and por_b and por_ok carry estimated
       wire loads. sleep, wake and sampler keep 1 fF on every node. Cause and attempts are in
       doc/design_failures.md.
     - sleep rows at every corner and crossing; rows ready_after_ramp_crossings and
       ready_low_through_ramp_crossings; ``make crossings`` (sleep, wake, levels, dynamic_range, sampler with both
       resets, startup at seven corners), recorded in doc/long_runs.md.
   * - R34b
     - low
     - With en and rst_n high through a 5 ms supply ramp at slow_cold, ready rises before the envelope settles.
     - The documents give ready as valid after an en edge with the supply up.
     - No bench: startup ramps in 100 us.
   * - R35
     - medium
     - Power-down reaches 7.6 nA at fast_hot, 5.7 nA of it in the sequencer's domain, mostly gate current of the
       clear's eight W0.15/L10 PMOS at full bias.
     - Clear without a long gate at full bias; PMOS that are off in power-down one device 1 um long, NMOS two
       minimum devices in series, since a long NMOS leaks more (V13).
     - Row sequencer_domain_sleep (1 nA at fast_hot, 1.28 nA, ``signoff/pending``); sleep prints host_na at every
       corner and crossing (3.10 nA at most).
   * - R36
     - medium
     - One sample of env - env_ref carries about 112 uV rms against an FS/2 rise of 8 to 12 mV, so one sample's
       dynamic range is an estimated 45.6 to 47.6 dB.
     - The leak's pair on two stacked diodes a side: linear range near 160 mV, Gl 25 to 26 nS over the corners
       (81 nS before), Cenv from 29 to 8 pF; the rise at the 1% THD input is 78 to 110 mV at the pin.
     - ``sample_range`` (.noise of env - env_ref with both 1 pF loads at the settled silent point, the rise at
       the 1% THD input): rows sample_dynamic_range (44 dB at every corner; 51.5 dB least) and
       sample_dynamic_range_aim (50 dB, printed).
   * - R37
     - medium
     - The baseline row over mismatch misses on 2 of 10 typ samples once new instances moved the draws.
     - The leak's PMOS mirror at four and its NMOS mirror at six times their area, against the offset that the
       degeneration raises with the linear range; offset times Gl 35 pA sigma against 74 pA (18 seeds, DC sweep).
     - envelope_baseline_mismatch on the ten typ samples of CI (0.090 at most, the clean-clone run of 774affd);
       ``make mismatch`` runs 30 (0.090 at most), recorded in doc/long_runs.md.
   * - R38
     - low
     - A powered-down channel still sinks its 10 nA reference, which no document stated.
     - The datasheet states it and why.
     - sleep prints iref_na.
   * - R39
     - medium
     - With the bench reference's fixed 1 Gohm shunt, neighbouring f0 ratios of a scaled reference reach 1.50.
     - Cascoded ladder outputs of far more than 1 Gohm. Built with the bank.
     - Not built yet: bank_ac ratio rows.
   * - R40
     - medium
     - At half current with Cenv unchanged the 1 kHz channel wakes in 4.0 ms at typ on 500 us windows.
     - Cenv sized a channel; 500 us windows for the 1 kHz channel. Built with the bank.
     - Not built yet: bank_wake.
   * - V10
     - high
     - A 1 kHz tone leaves 2 kHz ripple on env, half a period in a 250 us window, so the 3% wake-up test fails at
       most phases.
     - The 1 kHz channel's wake-up read on 500 us windows. Built with the bank.
     - Not built yet: bank_wake.
   * - V11
     - high
     - Neighbouring f0 ratios spread about 2% sigma, so the 5% row sits near 2.4 sigma.
     - Unit counts within 0.2% of 1.414 and one channel's f0 sigma held at 1%. Built with the bank.
     - Not built yet: bank_ac ratio rows over 20 samples.
   * - V12
     - high
     - With every leak on the 2 kHz current the 1 kHz channel's envelope is 6 dB low.
     - Gl keeps its channel's current and Cenv is sized a channel. Built with the bank.
     - Not built yet: one-sample range and baseline rows in the lowest channel.
   * - V13
     - medium
     - Single off devices of seq_hold with the supply across them leave about 2.5 nA even without the clear's
       chain.
     - Every such device stacked or 1 um long; the measured leakage of each choice decided which (PMOS 1 um,
       NMOS two in series).
     - Row sequencer_domain_sleep; sleep at every corner and crossing.
   * - V14
     - medium
     - The 1 kHz channel wakes in 2.5 to 3.5 ms, and the unboosted ladder recharges each pF in about 55 us.
     - 3.5 ms budget; the ladder boosted with the channels. Built with the bank.
     - Not built yet: bank_wake at every corner and crossing.
   * - V15
     - medium
     - Adding the sampler's 2kT/C to the .noise of the loaded followers counts the held noise twice.
     - The one-sample figure is the .noise of env - env_ref with both loads, with nothing added for the switch.
     - Row sample_dynamic_range.
   * - V16
     - medium
     - A wider leak raises its mirror's share of the offset as much as the swing.
     - The baseline is mended by the area of Gl's mirrors, which set most of its offset.
     - envelope_baseline_mismatch on ten typ samples; 30 samples by ``make mismatch`` in doc/long_runs.md.
   * - V17
     - high
     - R34 blamed the latch, but the pin switches and the followers' header leave nets floating too.
     - The cause was found on the failing decks with sources one group at a time: the cut supplies vdda and vddl.
     - As R34.
