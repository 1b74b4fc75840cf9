# Long runs

These runs take too long for CI or repeat a CI bench under other starting conditions. Each is a make target that
calls `signoff sim`, and its results are kept here, failures too. Each section names its run.

## Crossings

`make crossings` runs dynamic_range and wake at both ends of supply (1.08 and 1.32 V) and temperature (0 and 70 C)
at every process corner, and at slow process with best-case passives and fast process with worst-case passives
(configuration signoff/crossings/dorvox.crossings.toml). It was run on the schematic on 2026-12-23, at the commit
whose message is "make crossings runs both benches and fails if either misses a row", and its dynamic_range half
failed, because the 1% THD input falls under FS at two cold, low-supply points.

| corner | temp (C) | vdd (V) | noise (uV rms) | 1% THD input (mV) | DR (dB) | wake_ms | settled rise (mV) | active power (uW) |
|---|---|---|---|---|---|---|---|---|
| typ | 0 | 1.08 | 122.1 | 39.2 (under FS) | 47.1 | 2.00 | 8.20 | 0.302 |
| typ | 0 | 1.32 | 125.1 | 40.8 | 47.3 | 2.00 | 8.62 | 0.370 |
| typ | 70 | 1.08 | 133.6 | 48.1 | 48.1 | 2.00 | 8.62 | 0.394 |
| typ | 70 | 1.32 | 135.3 | 49.6 | 48.3 | 2.00 | 9.13 | 0.482 |
| slow_cold | 0 | 1.08 | 140.0 | 45.3 | 47.2 | 1.75 | 6.10 | 0.297 |
| slow_cold | 0 | 1.32 | 146.5 | 47.6 | 47.2 | 1.75 | 6.30 | 0.363 |
| slow_cold | 70 | 1.08 | 141.4 | 51.9 | 48.3 | 2.00 | 7.32 | 0.387 |
| slow_cold | 70 | 1.32 | 147.0 | 54.5 | 48.4 | 2.00 | 7.50 | 0.473 |
| fast_hot | 0 | 1.08 | 130.2 | 40.6 | 46.9 | 1.75 | 9.04 | 0.308 |
| fast_hot | 0 | 1.32 | 129.7 | 41.5 | 47.1 | 2.00 | 9.60 | 0.379 |
| fast_hot | 70 | 1.08 | 152.1 | 52.5 | 47.7 | 1.75 | 8.27 | 0.405 |
| fast_hot | 70 | 1.32 | 151.0 | 53.8 | 48.0 | 1.75 | 8.71 | 0.500 |
| slow_best_passives | 0 | 1.08 | 126.7 | 39.1 (under FS) | 46.8 | 2.00 | 7.41 | 0.297 |
| slow_best_passives | 0 | 1.32 | 127.2 | 40.2 | 47.0 | 2.00 | 7.94 | 0.363 |
| slow_best_passives | 70 | 1.08 | 146.8 | 50.6 | 47.7 | 1.75 | 7.74 | 0.387 |
| slow_best_passives | 70 | 1.32 | 145.9 | 51.6 | 48.0 | 1.75 | 8.28 | 0.474 |
| fast_worst_passives | 0 | 1.08 | 127.2 | 42.0 | 47.4 | 2.00 | 8.41 | 0.308 |
| fast_worst_passives | 0 | 1.32 | 132.5 | 44.2 | 47.5 | 2.00 | 8.57 | 0.378 |
| fast_worst_passives | 70 | 1.08 | 133.9 | 49.5 | 48.3 | 2.25 | 8.56 | 0.405 |
| fast_worst_passives | 70 | 1.32 | 138.6 | 52.2 | 48.5 | 2.25 | 8.66 | 0.500 |

- Every point wakes within 4 ms and runs, also at ss, 1.08 V, 0 C with best-case passives, where the wake bench
  stopped at the en edge before the bias steering was made before break.
- The dynamic range holds 44 dB everywhere (46.8 dB least). The 1% THD input falls to 39.2 mV at tt, 1.08 V, 0 C and
  39.1 mV at ss, 1.08 V, 0 C with best-case passives, just under the 40 mV of FS. The CI row thd_full_scale runs at
  the three corners only, where the least is 43.5 mV.
- The wake-up stretch of 2 ms is missed at ff, 70 C with worst-case passives (2.25 ms).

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
