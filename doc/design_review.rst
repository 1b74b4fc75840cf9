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
     - ``margins`` at slow_cold (row saturation_margin, pending at 3.05 Vt). Run by hand at vcm of 0.55, 0.6,
       0.65 and 0.7 V: the least margin, a unit sink's, moves only from 2.7 to 3.2 Vt, the follower's cascode
       falls under 4 Vt below 0.59 V, and the input pair's VDS at slow_cold shrinks as vcm rises, so vcm is 0.6 V.
   * - R5
     - medium
     - The mirror and the split tails add to the pair's 2qIb, so the noise exceeds the first budget.
     - Noise from .noise with flicker, large mirror devices, THD search to 100 mV peak.
     - ``dynamic_range`` at three corners and on 10 mismatch samples; row thd_full_scale. The noise is
       integrated from .noise with flicker; contributions by device are not printed yet.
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
     - Not built yet: the model and model_agreement are pending.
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
     - m set by fingers of one L; the diffusor's finger width was set from simulation (see the design failures).
     - ``gm_linear`` at three corners; on the extracted core once the layout exists.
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
       _slow_cold and _fast_hot). Its current with en high is not in active_uw yet (pending).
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
