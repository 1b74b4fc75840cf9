# Long runs

These runs take too long for CI or repeat a CI bench under other starting conditions. Each is a make target that
calls `signoff sim`, and its results are kept here, failures too. Each section names its run.

## Crossings

`make crossings` runs sleep, wake, levels, dynamic_range, the sampler (capacitor reset to vss and to vdd) and the
supply-ramp start-up at every process corner (typ, slow_cold and fast_hot of the locked file, and fs and sf at
nominal passives) and at slow process with best-case passives and fast process with worst-case passives
(signoff/crossings/dorvox.crossings.toml), each at both ends of supply (1.08 and 1.32 V) and temperature (0 and
70 C). The table below is printed by doc/crossings_table.py from the folders that the target leaves under
build/crossings. It was made on 2026-12-24 on the channel of commit 03b8db8 (seq_hold with the diode-and-keeper
clear, pull-downs on the cut supplies), whose later commits change no circuit or bench: sleep and wake by
`make crossings`, the sampler by its command in the same target, and startup by the same command as the target
(`signoff sim signoff/crossings/dorvox.crossings.toml startup ... --at stop_at=3m --samples 0`), and levels and
dynamic_range by their commands in the same target, run after the others. A point that ran but gave no figure
says "stopped".

| corner | temp (C) | vdd (V) | host current in power-down (nA) | wake_ms | active power (uW) | tracking error (dB) | 1% THD input (mV) | DR (dB) | sampled rise (%, vss / vdd) | vdda dip (mV, vss / vdd) | ready after the ramp (ms) | settle_ms |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0 | 1.08 | 0.14 | 2.00 | 0.318 | 2.79 | 48.0 | 48.6 | +0.08 / +0.12 | 0.33 / 0.02 | 2.574 | 0.42 |
| typ | 0 | 1.32 | 0.24 | 2.00 | 0.389 | 0.50 | 50.5 | 48.9 | +0.10 / +0.71 | 0.34 / 0.02 | 2.574 | 0.39 |
| typ | 70 | 1.08 | 0.63 | 2.00 | 0.418 | 1.07 | 58.6 | 49.4 | +0.04 / +0.03 | 0.36 / 0.01 | 2.574 | 0.29 |
| typ | 70 | 1.32 | 0.81 | 1.75 | 0.512 | 0.67 | 61.6 | 49.8 | +0.10 / +0.09 | 0.38 / 0.02 | 2.574 | 0.30 |
| slow_cold | 0 | 1.08 | 0.10 | 2.00 | 0.313 | 4.54 | 51.8 | 49.0 | +0.06 / +0.14 | 0.39 / 0.01 | 2.574 | 0.56 |
| slow_cold | 0 | 1.32 | 0.04 | 1.00 | 0.383 | 4.79 | 54.4 | 49.2 | +0.09 / +0.01 | 0.38 / 0.01 | 2.574 | 0.55 |
| slow_cold | 70 | 1.08 | 0.20 | 2.00 | 0.412 | 1.47 | 61.7 | 49.9 | +0.04 / +0.06 | 0.42 / 0.01 | 2.574 | 0.33 |
| slow_cold | 70 | 1.32 | 0.39 | 2.00 | 0.503 | 3.99 | 64.8 | 50.2 | +0.09 / +0.12 | 0.44 / 0.02 | 2.574 | 0.33 |
| fast_hot | 0 | 1.08 | 0.23 | 2.00 | 0.324 | 0.89 | 46.4 | 47.9 | +0.10 / +0.09 | 0.28 / 0.01 | 2.574 | 0.32 |
| fast_hot | 0 | 1.32 | 0.44 | 2.00 | 0.400 | 0.83 | 48.8 | 48.3 | +0.14 / +0.13 | 0.30 / 0.02 | 2.574 | 0.32 |
| fast_hot | 70 | 1.08 | 2.64 | 1.75 | 0.433 | 5.63 | 57.7 | 48.8 | -0.05 / -0.14 | 0.31 / 0.01 | 2.574 | 0.24 |
| fast_hot | 70 | 1.32 | 3.10 | 1.75 | 0.537 | 2.14 | 61.1 | 49.2 | +0.00 / -0.12 | 0.34 / 0.02 | 2.574 | 0.25 |
| fs | 0 | 1.08 | 0.05 | 2.00 | 0.317 | 0.57 | 47.3 | 48.5 | +0.08 / +0.13 | 0.35 / 0.01 | 2.574 | 0.37 |
| fs | 0 | 1.32 | 0.15 | 2.00 | 0.388 | 0.75 | 49.9 | 48.8 | +0.10 / +0.17 | 0.37 / 0.02 | 2.574 | 0.37 |
| fs | 70 | 1.08 | 0.52 | 2.00 | 0.418 | -0.05 | 58.0 | 49.4 | +0.01 / +0.06 | 0.37 / 0.01 | 2.574 | 0.29 |
| fs | 70 | 1.32 | 0.73 | 2.00 | 0.512 | 1.88 | 61.2 | 49.7 | +0.07 / +0.12 | 0.41 / 0.02 | 2.574 | 0.30 |
| sf | 0 | 1.08 | 0.18 | 1.75 | 0.319 | 3.48 | 48.7 | 48.7 | +0.07 / +0.11 | 0.31 / 0.01 | 2.574 | 0.46 |
| sf | 0 | 1.32 | 0.16 | 1.75 | 0.392 | 1.61 | 50.9 | 48.9 | +0.10 / +0.16 | 0.32 / 0.02 | 2.574 | 0.44 |
| sf | 70 | 1.08 | 1.07 | 1.75 | 0.419 | 3.08 | 59.2 | 49.5 | +0.06 / -0.02 | 0.34 / 0.01 | 2.574 | 0.30 |
| sf | 70 | 1.32 | 1.25 | 1.75 | 0.516 | 4.15 | 61.9 | 49.8 | +0.12 / +0.03 | 0.36 / 0.02 | 2.574 | 0.30 |
| slow_best_passives | 0 | 1.08 | 0.10 | 2.00 | 0.313 | 3.28 | 46.5 | 48.0 | +0.07 / +0.14 | 0.37 / 0.01 | 2.574 | 0.53 |
| slow_best_passives | 0 | 1.32 | 0.04 | 1.25 | 0.383 | 3.35 | 49.0 | 48.3 | +0.10 / +0.22 | 0.35 / 0.01 | 2.574 | 0.52 |
| slow_best_passives | 70 | 1.08 | 0.20 | 1.75 | 0.412 | 0.91 | 56.8 | 48.7 | +0.05 / +0.06 | 0.39 / 0.01 | 2.574 | 0.31 |
| slow_best_passives | 70 | 1.32 | 0.39 | 1.75 | 0.503 | 3.05 | 60.1 | 49.1 | +0.11 / +0.12 | 0.41 / 0.02 | 2.574 | 0.32 |
| fast_worst_passives | 0 | 1.08 | 0.23 | 2.25 | 0.324 | 1.49 | 50.1 | 49.1 | +0.08 / +0.07 | 0.31 / 0.01 | 2.574 | 0.33 |
| fast_worst_passives | 0 | 1.32 | 0.44 | 2.25 | 0.400 | 1.36 | 52.6 | 49.3 | +0.12 / +0.11 | 0.33 / 0.02 | 2.574 | 0.34 |
| fast_worst_passives | 70 | 1.08 | 2.64 | 2.25 | 0.433 | 5.57 | 61.0 | 50.0 | -0.04 / -0.12 | 0.34 / 0.01 | 2.574 | 0.26 |
| fast_worst_passives | 70 | 1.32 | 3.10 | 2.25 | 0.537 | 2.20 | 64.1 | 50.3 | +0.00 / -0.10 | 0.37 / 0.02 | 2.574 | 0.26 |

- sleep, wake, dynamic_range, the sampler (both reset levels, 56 runs) and startup find their operating point and
  run to their end at all 28 points. Before the pull-downs on the cut supplies, sleep, wake, sampler and startup
  stopped at several 0 C and skewed points (doc/design_failures.md).
- levels first found no operating point at tt, 1.32 V, 0 C and at ss, 1.32 V, 0 C with best-case passives
  ('Transient op failed, timestep too small'), as the one channel deck started in power-down without 1 fF on every
  node. With that 1 fF (commit 65f0f04) both points run, and their figures in the table come from that rerun
  (`signoff sim signoff/crossings/dorvox.crossings.toml levels --corner typ,slow_best_passives --at temp=0 --at
  vdd=1.32 --samples 0`). The tracking error of FS/128 against FS/2 spans -0.05 to 5.63 dB and misses 2 dB at 14
  of 28 points, the open tracking row (signoff/pending, envelope_tracking).
- The dynamic range is 47.9 to 50.3 dB and the 1% THD input 46.4 to 64.8 mV at every point, above FS everywhere
  since Q was lowered to 1.15.
- The host's whole current in power-down is 0.04 to 3.10 nA, at most at ff, 1.32 V, 70 C, with either passives.
- Every point wakes within 2.25 ms (1.00 ms at ss, 1.32 V, 0 C), so ready at 2.52 ms stays after the slowest
  wake-up. The 2 ms stretch is missed at the four points of fast process with worst-case passives.
- The active power is 0.313 to 0.537 uW, the routed sequencer's share after ready included.
- The sampled FS/2 rise lies within -0.14 to +0.71% of the continuous reading (the +0.71% at tt, 1.32 V, 0 C with
  the capacitor reset to vdd), vdda dips 0.44 mV at most and ncas moves 1.52 mV at most (sf, 1.32 V, 0 C, reset to
  vdd), inside the 2 mV row.
- After a 100 us supply ramp with en and rst_n high, ready rises 2.574 ms after it at every point, never earlier,
  and the bias settles within 0.24 to 0.56 ms.

### The channel of 774affd

The leak on stacked diodes with Cenv of 8 pF and the 2 fF on seq_hold's k21 came after the table above. On a clean
clone of commit 774affd, levels, sleep and wake ran on 2026-12-25 by the commands of `make crossings`, then startup
and the sampler (both reset levels, 56 runs) by theirs, at all 28 points; the table below is printed by
doc/crossings_table.py from their folders. dynamic_range was not run again: its deck holds lp1 and bp2 only, whose
netlists (gm_dd, bias) are those of 03b8db8, so its columns above stand, and they read "not run" below. The first
sampler run of this set gave no figures, because its post ran without the project's Python and stopped on a missing
module (each row 'not measured'); the sampler was then run again with the same command from the project's
environment, and its figures below come from that run.

| corner | temp (C) | vdd (V) | host current in power-down (nA) | wake_ms | active power (uW) | tracking error (dB) | 1% THD input (mV) | DR (dB) | sampled rise (%, vss / vdd) | vdda dip (mV, vss / vdd) | ready after the ramp (ms) | settle_ms |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0 | 1.08 | 0.14 | 2.00 | 0.318 | 2.74 | not run | not run | +0.07 / +0.10 | 0.33 / 0.01 | 2.574 | 0.41 |
| typ | 0 | 1.32 | 0.24 | 2.25 | 0.390 | 2.46 | not run | not run | +0.11 / +0.94 | 0.34 / 0.01 | 2.574 | 0.40 |
| typ | 70 | 1.08 | 0.63 | 1.75 | 0.418 | 1.02 | not run | not run | +0.04 / +0.03 | 0.36 / 0.01 | 2.574 | 0.29 |
| typ | 70 | 1.32 | 0.81 | 1.75 | 0.513 | 0.58 | not run | not run | +0.10 / +0.09 | 0.38 / 0.01 | 2.574 | 0.30 |
| slow_cold | 0 | 1.08 | 0.01 | 2.00 | 0.313 | 4.60 | not run | not run | +0.05 / +0.12 | 0.38 / 0.01 | 2.574 | 0.55 |
| slow_cold | 0 | 1.32 | 0.15 | 1.25 | 0.383 | 4.87 | not run | not run | +0.08 / +0.05 | 0.37 / 0.01 | 2.574 | 0.55 |
| slow_cold | 70 | 1.08 | 0.20 | 1.50 | 0.412 | 1.43 | not run | not run | +0.03 / +0.05 | 0.41 / 0.01 | 2.574 | 0.32 |
| slow_cold | 70 | 1.32 | 0.39 | 1.50 | 0.504 | 3.95 | not run | not run | +0.09 / +0.11 | 0.43 / 0.01 | 2.574 | 0.33 |
| fast_hot | 0 | 1.08 | 0.23 | 1.75 | 0.324 | 0.91 | not run | not run | +0.09 / +0.08 | 0.29 / 0.01 | 2.574 | 0.31 |
| fast_hot | 0 | 1.32 | 0.44 | 1.50 | 0.401 | 0.78 | not run | not run | +0.14 / +0.13 | 0.31 / 0.02 | 2.574 | 0.32 |
| fast_hot | 70 | 1.08 | 2.64 | 1.75 | 0.434 | 5.64 | not run | not run | -0.05 / -0.14 | 0.32 / 0.01 | 2.574 | 0.24 |
| fast_hot | 70 | 1.32 | 3.10 | 1.75 | 0.538 | 2.00 | not run | not run | -0.00 / -0.13 | 0.35 / 0.01 | 2.574 | 0.25 |
| fs | 0 | 1.08 | 0.05 | 1.50 | 0.318 | 0.51 | not run | not run | +0.07 / +0.11 | 0.35 / 0.01 | 2.574 | 0.37 |
| fs | 0 | 1.32 | 0.15 | 2.25 | 0.388 | 0.66 | not run | not run | +0.11 / +0.15 | 0.36 / 0.01 | 2.574 | 0.36 |
| fs | 70 | 1.08 | 0.52 | 1.75 | 0.418 | -0.13 | not run | not run | +0.00 / +0.06 | 0.37 / 0.01 | 2.574 | 0.28 |
| fs | 70 | 1.32 | 0.73 | 1.75 | 0.512 | 1.83 | not run | not run | +0.07 / +0.12 | 0.41 / 0.01 | 2.574 | 0.29 |
| sf | 0 | 1.08 | 0.18 | 1.50 | 0.320 | 3.50 | not run | not run | +0.07 / +0.10 | 0.32 / 0.01 | 2.574 | 0.46 |
| sf | 0 | 1.32 | 0.16 | 1.50 | 0.392 | 1.52 | not run | not run | +0.10 / +0.15 | 0.32 / 0.02 | 2.574 | 0.45 |
| sf | 70 | 1.08 | 1.07 | 1.75 | 0.420 | 3.02 | not run | not run | +0.06 / -0.02 | 0.35 / 0.01 | 2.574 | 0.29 |
| sf | 70 | 1.32 | 1.25 | 1.75 | 0.517 | 4.00 | not run | not run | +0.12 / +0.03 | 0.36 / 0.01 | 2.574 | 0.30 |
| slow_best_passives | 0 | 1.08 | 0.01 | 1.75 | 0.313 | 3.38 | not run | not run | +0.06 / +0.11 | 0.36 / 0.01 | 2.574 | 0.53 |
| slow_best_passives | 0 | 1.32 | 0.15 | 1.25 | 0.383 | 3.37 | not run | not run | +0.10 / +0.17 | 0.34 / 0.01 | 2.574 | 0.52 |
| slow_best_passives | 70 | 1.08 | 0.20 | 1.25 | 0.412 | 0.85 | not run | not run | +0.05 / +0.05 | 0.39 / 0.01 | 2.574 | 0.31 |
| slow_best_passives | 70 | 1.32 | 0.39 | 1.50 | 0.504 | 2.91 | not run | not run | +0.11 / +0.11 | 0.40 / 0.01 | 2.574 | 0.31 |
| fast_worst_passives | 0 | 1.08 | 0.23 | 1.50 | 0.324 | 1.52 | not run | not run | +0.07 / +0.06 | 0.32 / 0.01 | 2.574 | 0.33 |
| fast_worst_passives | 0 | 1.32 | 0.44 | 1.50 | 0.401 | 1.35 | not run | not run | +0.12 / +0.11 | 0.33 / 0.02 | 2.574 | 0.34 |
| fast_worst_passives | 70 | 1.08 | 2.64 | 1.75 | 0.434 | 5.54 | not run | not run | -0.04 / -0.12 | 0.35 / 0.01 | 2.574 | 0.26 |
| fast_worst_passives | 70 | 1.32 | 3.10 | 1.75 | 0.538 | 2.20 | not run | not run | -0.00 / -0.11 | 0.38 / 0.01 | 2.574 | 0.26 |

- levels, sleep, wake, the sampler and startup find their operating point and run to their end at all 28 points.
- The host's whole current in power-down is 0.01 to 3.10 nA, at most at ff, 1.32 V, 70 C.
- Every point wakes within 2.25 ms, before ready at 2.52 ms. The 2 ms stretch is missed at tt and fs at 1.32 V,
  0 C (2.25 ms).
- The active power is 0.313 to 0.538 uW.
- The tracking error of FS/128 against FS/2 spans -0.13 to 5.64 dB and misses 2 dB at 14 of 28 points, the open
  tracking row (signoff/pending, envelope_tracking); ff at 1.32 V, 70 C gives 1.995 dB, inside by 0.005 dB.
- The sampled FS/2 rise lies within -0.14 to +0.94% of the continuous reading (the +0.94% at tt, 1.32 V, 0 C with
  the capacitor reset to vdd, against the 2% row), vdda dips 0.43 mV at most and ncas moves 1.52 mV at most (sf,
  1.32 V, 0 C, reset to vdd), inside the 2 mV row.
- After the supply ramp, ready rises 2.574 ms after it at every point, never earlier, after two clock periods of
  boost, and the bias settles within 0.24 to 0.55 ms. The startup command ends its runs at 3 ms (stop_at=3m), before
  the enable at 4 ms, so its restart rows (restart_boost, restart_ready) print 'not measured' for all 28 runs and the
  command exits with a failure; those two rows are met at the three corners in CI. levels exits with a failure too,
  on the open tracking rows, so `make crossings` ends in a failure on this channel.

## Envelope baseline over 30 mismatch samples

`make mismatch` runs the channel bench at typ on 30 fixed-seed mismatch samples, where CI runs ten, for
envelope_baseline_mismatch (and band_envelope_mismatch, which the same runs give). It was run on 2026-12-25 on a
clean clone of commit 774affd (the leak on stacked diodes, Cenv 8 pF), by the target's command, in 8 minutes on 8
cores. Both rows are met on all 30 samples.

| figure | least | greatest | sigma | unit |
|---|---|---|---|---|
| silent env - env_ref over the FS/2 rise (baseline_ratio, limit 0.25, aim 0.15) | 0.0027 (sample 12) | 0.090 (sample 3) | 0.024 | |
| silent env - env_ref | -1.47 (sample 25) | 3.20 (sample 3) | 1.27 | mV |
| rise at FS/2 | 31.9 (sample 26) | 38.7 (sample 10) | 1.8 | mV |
| envelope tracking, FS/2 over FS/20 (track_db, 18 to 22) | 19.44 (sample 8) | 20.43 (sample 29) | 0.27 | dB |
| ripple at FS/2, peak to peak over the rise | 16.6 (sample 24) | 23.2 (sample 8) | 1.5 | % |

The first ten samples are those of CI: baseline_ratio 0.036 to 0.090 on them, as in CI. With the plain-pair leak, ten CI
samples of an earlier draw reached 0.286 (design review R37).

## Rectifier loop and servo at the crossings

`signoff sim signoff/crossings/dorvox.crossings.toml rect_loop servo` at the same five corners and four supply and
temperature points was run once by hand on 2026-12-23, at the commit whose message is "Pending: tracking figures
of the clean-clone run". It is not a make target yet.

- rect_loop gives a least phase margin of 45.4 to 58.7 deg at most points, but 44.9 deg at ss, 1.32 V, 0 C with
  best-case passives (limit 45), and at tt, 1.32 V, 0 C it stops because the FS/256 sourcing state holds x 356 mV
  under vcm.
- The servo's overshoot stays at or under 1.0% everywhere. Its offset stays within 0.09 mV except at ff, 70 C, where
  it is -0.31 mV at 1.32 V with either end of the passives.

The rect_loop stop came from ngspice's 10 us transient fallback of .op (doc/design_failures.md). With the bench's
fallback at 50 ms, `rect_loop` at the same 20 points, run again on 2026-12-23 after the tail and reference sinks
grew, gives a least phase margin of 48.0 deg (at ss, 1.32 V, 0 C with best-case passives) up to 68.9 deg, and runs
at every point. The servo offset is still in signoff/pending.

Those rect_loop runs held vs at vcm (the servo open) and biased the rect from ideal sources. The bench now breaks
the loop on the whole channel with the servo closed, and gives 18.5 deg at typ (doc/design_failures.md, "The
rectifier's loop with the servo closed"); it has not been run at these points on the present channel.

## Wake-up with the state nodes started at the rails

`make wake-rails` starts lp, bp, b, envc and the servo node vs at 0 V, and then at vdd, through `.ic`, with the
channel in power-down and the tone on. The state nodes float in power-down, and the clamps bring them to vcm while
boost is high after the release, so wake-up is the same as from vcm. Run on the schematic on 2026-12-23 at the
commit whose message is "Long-run targets in their own output folders; crossings record".

| start | corner | wake_ms | settled rise (mV) | ready_ms | active power (uW) |
|---|---|---|---|---|---|
| 0 V | typ | 2.00 | 8.77 | 3.65 | 0.374 |
| 0 V | slow_cold | 1.75 | 6.10 | 3.65 | 0.297 |
| 0 V | fast_hot | 1.75 | 8.71 | 3.65 | 0.500 |
| 1.2 V | typ | 2.00 | 8.68 | 3.65 | 0.375 |
| 1.08 V | slow_cold | 1.75 | 6.10 | 3.65 | 0.297 |
| 1.32 V | fast_hot | 1.75 | 8.71 | 3.65 | 0.500 |

## Wake-up after 100 ms of power-down

`make wake-long-sleep` enables the channel at 100 ms at fast_hot, where leakage is largest. Run on the schematic on
2026-12-23, at the same commit as the runs from the rails.

| corner | wake_ms | settled rise (mV) | ready_ms | active power (uW) |
|---|---|---|---|---|
| fast_hot | 1.75 | 8.71 | 3.65 | 0.500 |

The wake-up, the settled rise and the active power equal those after 1 ms of power-down, so a long sleep with the
state nodes floating leaves nothing that the boost clamps do not restore.

## Long records on the model

`make long-records` pushes 10 s of audio at 48 kHz (tones at 500 Hz, 2 kHz and 8 kHz at two levels, tone bursts
and seeded noise) through the model of the whole channel: every Gm follows equation (4) of "Linearized
transconductors for subthreshold cochlear filter banks", then the servo high-pass, the full-wave rectifier and the
envelope. Run on 2026-12-23 on one core while a CI run used the other seven, it took 0.40 s of CPU, 25 times faster
than real time, against the 1000 times that we aim at. Most of the time goes into equation (4), evaluated six
times a sample; a table of that term or a compiled kernel are the ways left.

## Power-down with the pin switches

`signoff sim signoff/crossings/dorvox.crossings.toml sleep --corner
typ,slow_cold,fast_hot,slow_best_passives,fast_worst_passives --at temp=0,70 --at vdd=1.08,1.32` ran the sleep
bench at the 20 crossings on the commit that added the pin switches, before the followers' header and seq_hold. Currents are into the channel, so a negative figure leaves it. clk and rst_n carry
nothing, because they only reach the sequencer's input bridges.

| corner | idd_na | vcm_na | in_na | en_na | host_na |
|---|---|---|---|---|---|
| typ, 0 C to 70 C | 0.032 to 0.46 | -0.015 to -0.0014 | -0.015 to -0.0014 | -0.0074 to -0.0022 | 0.027 to 0.42 |
| slow_cold and slow_best_passives | 0.043 to 0.23 | -0.011 to -0.0004 | -0.011 to -0.0004 | -0.0024 to -0.0007 | 0.041 to 0.20 |
| fast_hot and fast_worst_passives | 0.13 to 1.55 | -0.028 to -0.0052 | -0.028 to -0.0052 | -0.024 to -0.0074 | 0.11 to 1.47 |

The worst point of every row is ff, 1.32 V, 70 C. The passives do not move any figure.

With the followers' header and seq_hold added, the CI run of caefd56 gives idd_na of 0.29 to 7.6 nA and host_na of
0.29 to 7.6 nA over the three corners and twelve crossings, vcm_na unchanged (-0.028 nA at worst), and the same
bench at slow_best_passives and fast_worst_passives on 2026-12-24 (`signoff sim
signoff/crossings/dorvox.crossings.toml sleep --corner slow_best_passives,fast_worst_passives --at temp=0,70 --at
vdd=1.08,1.32`, at commit a2a0154) gave idd_na of 0.28 to 7.60 nA and host_na of 0.29 to 7.51 nA. Most of the rise
at ff, 70 C is the gate current of seq_hold's power-on clear.

Copies of dynamic_range and channel_ac with the switches in front of lp1 and bp2, run before both decks took
the switches in themselves, gave:

| corner | dr_db | thd1_mv | noise_in_uv | f0_hz | bp_q |
|---|---|---|---|---|---|
| typ | 49.09 | 53.40 | 132.5 | 1949.8 | 1.148 |
| slow_cold | 49.03 | 51.79 | 129.5 | 1734.3 | 1.132 |
| fast_hot | | | | 2207.2 | 1.170 |

The plain decks give the same figures to the last digit shown, except thd1_mv at slow_cold (51.78).
