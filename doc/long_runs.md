# Long runs

These runs take too long for CI or repeat a CI bench under other starting conditions. Each is a make target that
calls `signoff sim`, and its results are kept here, failures too. All were run on the schematic on 2026-12-22,
at the commit whose message is "Datasheet sweep of gm in its own plot".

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
