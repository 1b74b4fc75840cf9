# Long runs

These runs take too long for CI or repeat a CI bench under other starting conditions. Each is a make target that
calls `signoff sim`, and its results are kept here, failures too. Each section names its run.

## Crossings

`make crossings` runs dynamic_range and wake at both ends of supply (1.08 and 1.32 V) and temperature (0 and 70 C)
at every process corner, and at slow process with best-case passives and fast process with worst-case passives
(configuration signoff/crossings/dorvox.crossings.toml). The record below was run on 2026-12-23 with the extracted
gm_dd in every copy. Its dynamic_range half ran at the commit whose message is "Servo rows at the crossings;
saturation margin and servo offset leave the pending list", and its wake half with the plain-pair leak of the
commit after it ("Leak as a plain pair"). The target failed, because the 1% THD input falls under FS at six cold
points.

| corner | temp (C) | vdd (V) | noise (uV rms) | 1% THD input (mV) | DR (dB) | wake_ms | settled rise (mV) | analog power (uW) | sequencer (uW) |
|---|---|---|---|---|---|---|---|---|---|
| typ | 0 | 1.08 | 118.7 | 37.6 (under FS) | 47.0 | 2.25 | 11.39 | 0.308 | stopped |
| typ | 0 | 1.32 | 121.4 | 39.4 (under FS) | 47.2 | 2.25 | 11.06 | 0.377 | 0.146 |
| typ | 70 | 1.08 | 130.6 | 45.9 | 47.9 | 2.25 | 11.68 | 0.404 | 0.109 |
| typ | 70 | 1.32 | 132.3 | 47.9 | 48.2 | 2.25 | 11.44 | 0.495 | 0.263 |
| slow_cold | 0 | 1.08 | 130.4 | 42.7 | 47.3 | 2.00 | 8.81 | 0.303 | stopped |
| slow_cold | 0 | 1.32 | 135.9 | 45.0 | 47.4 | 2.00 | 8.40 | 0.371 | 0.082 |
| slow_cold | 70 | 1.08 | 134.5 | 49.3 | 48.3 | 2.00 | 10.19 | 0.399 | stopped |
| slow_cold | 70 | 1.32 | 139.2 | 51.9 | 48.4 | 2.00 | 9.71 | 0.488 | 0.116 |
| fast_hot | 0 | 1.08 | 126.1 | 37.7 (under FS) | 46.5 | 2.25 | 12.50 | 0.313 | 0.099 |
| fast_hot | 0 | 1.32 | 126.0 | 39.2 (under FS) | 46.8 | 2.25 | 12.41 | 0.386 | 0.288 |
| fast_hot | 70 | 1.08 | 145.8 | 48.3 | 47.4 | 2.00 | 11.47 | 0.415 | 0.441 |
| fast_hot | 70 | 1.32 | 145.2 | 50.3 | 47.8 | 2.00 | 11.47 | 0.512 | 0.820 |
| slow_best_passives | 0 | 1.08 | 123.4 | 36.8 (under FS) | 46.5 | 2.00 | 10.18 | 0.304 | stopped |
| slow_best_passives | 0 | 1.32 | 124.2 | 38.2 (under FS) | 46.8 | 2.00 | 10.02 | 0.372 | stopped |
| slow_best_passives | 70 | 1.08 | 142.0 | 46.4 | 47.3 | 1.75 | 10.51 | 0.399 | stopped |
| slow_best_passives | 70 | 1.32 | 141.6 | 48.1 | 47.6 | 2.00 | 10.38 | 0.488 | 0.116 |
| fast_worst_passives | 0 | 1.08 | 121.1 | 40.2 | 47.4 | 2.25 | 11.90 | 0.313 | 0.099 |
| fast_worst_passives | 0 | 1.32 | 125.5 | 42.3 | 47.5 | 2.25 | 11.42 | 0.385 | 0.288 |
| fast_worst_passives | 70 | 1.08 | 129.3 | 48.0 | 48.4 | 2.25 | 11.89 | 0.415 | 0.441 |
| fast_worst_passives | 70 | 1.32 | 133.2 | 50.7 | 48.6 | 2.25 | 11.50 | 0.512 | 0.820 |

- Every point wakes within 2.25 ms, so ready at 2.52 ms stays one 250 us window after the slowest wake-up.
- The dynamic range holds 44 dB everywhere (46.5 dB least). The 1% THD input falls under the 40 mV of FS at every
  0 C point of typ and fast process and of slow process with best-case passives (36.8 mV least, at ss, 1.08 V,
  0 C with best-case passives). The CI row thd_full_scale runs at the three corners only, where the least is
  41.7 mV. It has the same cause as the miss over mismatch at slow_cold (signoff/pending): Q was set to 1.82 on the
  extraction, and G1 sees lp - b, whose swing grows with Q. Q has since been lowered to 1.15, which raised the
  1% THD input by about a quarter at slow_cold (doc/design_failures.md); the crossings have not been run again
  since.
- The wake-up stretch of 2 ms is missed at every point that takes 2.25 ms, since the plain-pair leak made Cenv/Gl
  longer.
- The sequencer's run with en high stops with 'timestep too small' at six points: every 1.08 V point of slow
  process, typ at 1.08 V and 0 C, and slow process with best-case passives at 1.32 V and 0 C. There the wake bench prints no active_uw. Where it runs, the sequencer adds 0.15 uW at typ,
  1.32 V, 0 C and up to 0.82 uW at ff, 1.32 V, 70 C, so the active power reaches 1.33 uW there. The active_power
  row of the specification is set at typical conditions only (0.48 uW in CI).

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
