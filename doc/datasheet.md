# Dorvox cochlear channel: datasheet

Dorvox turns a microphone signal into the envelope of its 2 kHz band for an always-on keyword-spotting
accelerator. It runs on IHP SG13G2 sg13_lv devices from 1.08 to 1.32 V and 0 to 70 C. Figures are from the
schematic with estimated wire loads, in the `signoff run` of `.ci/run` on a clean clone on 2026-12-22, unless a
line says otherwise.

## Operation

The host holds vcm at 0.6 V and sinks nothing from it in normal use. The channel sinks the 10 nA PTAT reference at
iref. With en and rst_n high, the sequencer releases power-down at the second clock edge, boosts the bias lines
for two clock periods and raises ready 120 clock periods after the en edge (3.63 to 3.66 ms, 3.69 ms after a
metastable first stage). The envelope is read as env - env_ref. Both outputs drive 1 pF sampling loads.

For a 2 kHz tone of amplitude A at the input, env - env_ref rises above its silent level by about
(2/pi) x 0.78 A, where 0.78 is the in-to-bp gain at the peak (8.9 mV at FS/2 at typ). Full scale FS is 40 mV peak.

| pin | direction | description |
|---|---|---|
| in | input | microphone signal, DC at vcm |
| vcm | input | 0.6 V reference from the host |
| iref | input | 10 nA PTAT at 27 C, sunk |
| en | input | high to run; a low level of any length restarts the whole wake-up |
| rst_n | input | low clears the sequencer |
| clk | input | 32.768 kHz |
| env, env_ref | output | envelope and its baseline, 1 pF loads |
| ready | output | high once the envelope is valid |
| vdd, vss | supply | 1.2 V nominal |

## Characteristics

| parameter | typ | slow_cold | fast_hot | unit |
|---|---|---|---|---|
| centre frequency, in to bp | 1998 | 1850 | 2399 | Hz |
| band-pass Q (bp over lp) | 2.01 | 1.98 | 2.01 | |
| gm_dd linear range (gm within 1%) | 74.2 | 53.3 | 37.4 | mV |
| gm_dd zero-input Gm | 99.2 | 101.0 | 107.2 | nS |
| input-referred noise, 100 Hz to 10 kHz | 129.4 | 122.6 | 175.8 | uV rms |
| 2 kHz input at 1% THD at bp | 45.6 | 40.5 | 65.0 | mV peak |
| dynamic range | 47.9 | 47.4 | 48.3 | dB |
| envelope tracking, FS/2 over FS/20 | 19.9 | 20.1 | 21.6 | dB |
| selectivity, 2 kHz over 500 Hz or 8 kHz | 16.4 | 14.8 | 18.5 | dB |
| envelope rise at FS/2 (env - env_ref) | 8.87 | 8.37 | 6.48 | mV |
| wake-up (3% of the settled rise) | 2.0 | 2.0 | 1.5 | ms |
| active power with a tone at FS/2 | 0.37 | 0.30 | 0.53 | uW |
| power-down supply current, analog | 0.23 | 0.05 | 3.7 | nA |
| reference current drawn in power-down | 10.0 | 9.1 | 11.4 | nA |
| current from vcm in power-down | 3.9 | 0.3 | 65 | nA |
| bias settling after enable or supply ramp | 0.16 | 0.16 | 0.16 | ms |
| DC servo time constant | 0.48 | 0.46 | 0.50 | ms |

Over the 20 mismatch samples at typ the centre frequency spans 1891 to 2112 Hz, and over 10 samples the dynamic
range spans 45.7 to 48.2 dB and track_db 19.8 to 20.7 dB. The 1% THD input falls to 35.0 mV peak on one of the
10 samples, under FS.

The sequencer is powered only while en is high, behind a header in seq_power, and dig_buf holds its outputs low
while en is low. Its routed standard-cell netlist, simulated with the kit's cell SPICE behind that header, draws
0.05 nA at typ, 0.03 nA at slow_cold and 0.49 nA at fast_hot with en low, beside the analog power-down
current above. Its current with en high is not in the active power figure, because the channel benches run the
sequencer as RTL (see signoff/pending). The sleep bench also prints the current that the host's vcm source
supplies in power-down. It reaches 22 nA at fast_hot, which is the gate current of the large input devices of
gm_dd into their unpowered channel, and it stays on the pending list against its 1 nA row.

## Envelope baseline

The host reads env - env_ref. With no tone this difference is not zero. Its residual comes from the offset of
the leak Gl, the mismatch of the two followers and what is left of the leakage into envc when hot. The silent
level is BASELINE_FIGURES. The host removes it by averaging env - env_ref over a silent frame after each wake-up
and subtracting that value, which the accelerator can do once ready is high.

![band-pass response](plots/response.png)

![gm against the differential input](plots/gm.png)

![wake-up at typ](plots/wake.png)

The plots are made by doc/plots.py from the same sign-off run.

## Changes from the 1.2 um original

The transconductor follows "Linearized transconductors for subthreshold cochlear filter banks" (sections 2 and 3).

- Supply. The channel runs on 1.2 V thin-oxide devices. Subthreshold NMOS at nA currents need under 0.15 V of VGS
  here, so the NMOS mirror of gm_dd is built from stacked diodes and series pairs of long narrow devices, and every
  analog block runs from a supply switched by a PMOS header.
- Sizing m by W/L. The original set m = 0.25 by the diffusor's gate voltage, since its devices had fixed ratios.
  Here m = 0.5 is set by finger counts of one 1u/4u finger. Each input device is a self-cascode (18 fingers under
  36 with the same gate), which holds its drain near Vt ln 3 above its source, so the drain effect that follows
  vdd no longer moves m. The pair's drains sit on matched diodes, because a plain one-mirror output lost two
  thirds of the linear range to the drain effect.
- Flicker noise. Small devices carry large 1/f noise, so the mirror devices are 4 by 8 um (PMOS) and the noise
  figures come from .noise with the kit's flicker model. Each Gm of the filters is two gm_dd in parallel with twice
  the capacitance, which halves the noise power.
- Power-down. A header cuts the analog supply, the bias lines are pulled to their rails and the reference is
  diverted to vss through switches that make before they break. Small-area NMOS clamps hold lp, bp, b, envc and
  the servo capacitor at vcm while boost is high after each release, so every wake-up starts from the same state
  and nothing joins vcm to the unpowered nodes in power-down. A second header cuts the sequencer's supply, since its standard cells alone leak
  far more than the 15 nA limit when hot.
