# Long runs

These runs take too long for CI or repeat a CI bench under other starting conditions. Each is a make target that
calls `signoff sim`, and its results are kept here, failures too. All were run on the schematic on 2026-12-22,
at the commit whose message is "Datasheet sweep of gm in its own plot".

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

## Wake-up with the state nodes started at the rails

`make wake-rails` starts lp, bp, b, envc and the servo node vs at 0 V, and then at vdd, through `.ic`, with the
channel in power-down and the tone on. The clamps bring them to vcm within a few microseconds, well before the
enable edge at 1 ms, so wake-up is the same as from vcm.

| start | corner | wake_ms | settled rise (mV) | ready_ms | active power (uW) |
|---|---|---|---|---|---|
| 0 V | typ | 2.0 | 8.86 | 3.65 | 0.369 |
| 0 V | slow_cold | 2.0 | 8.36 | 3.65 | 0.295 |
| 0 V | fast_hot | 1.5 | 6.48 | 3.65 | 0.530 |
| 1.2 V | typ | 2.0 | 8.79 | 3.65 | 0.369 |
| 1.08 V | slow_cold | 2.0 | 8.36 | 3.65 | 0.295 |
| 1.32 V | fast_hot | 1.5 | 6.48 | 3.65 | 0.530 |

## Wake-up after 100 ms of power-down

`make wake-long-sleep` enables the channel at 100 ms at fast_hot, where leakage is largest.

| corner | wake_ms | settled rise (mV) | ready_ms |
|---|---|---|---|
| fast_hot | 1.5 | 6.48 | 3.65 |

The wake-up and the settled rise equal those after 1 ms of power-down, so the clamps hold every state node
through a long sleep. In this run the active power window of the wake bench still sat at 7 to 9 ms, inside the
power-down, where it read 3.7 nA of supply current; the bench now takes active power over the 2 ms before the
tone stops.
