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
