# Dorvox cochlear channel: datasheet

Dorvox turns a microphone signal into the envelope of its 2 kHz band for an always-on keyword-spotting
accelerator. It runs on IHP SG13G2 sg13_lv devices from 1.08 to 1.32 V and 0 to 70 C. Figures are from the
schematic with estimated wire loads, in the `signoff run` of `.ci/run` on a clean clone on 2026-12-23, unless a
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
| centre frequency, in to bp | 1939 | 1713 | 2213 | Hz |
| band-pass Q (bp over lp) | 2.01 | 1.98 | 2.01 | |
| gm_dd linear range (gm within 1%) | 64.0 | 55.3 | 75.3 | mV |
| gm_dd zero-input Gm | 97.2 | 93.9 | 100.6 | nS |
| input-referred noise, 100 Hz to 10 kHz | 127.3 | 140.0 | 151.0 | uV rms |
| 2 kHz input at 1% THD at bp | 43.4 | 45.3 | 53.8 | mV peak |
| dynamic range | 47.6 | 47.2 | 48.0 | dB |
| envelope tracking, FS/2 over FS/20 | 19.8 | 20.5 | 22.7 | dB |
| envelope tracking, FS/2 over FS/128, less the ideal 36.1 dB | 0.2 | 9.9 | 28.9 | dB |
| selectivity, 2 kHz over 500 Hz or 8 kHz | 16.1 | 12.8 | 20.0 | dB |
| envelope rise at FS/2 (env - env_ref) | 8.78 | 6.11 | 8.71 | mV |
| silent env - env_ref | 0.05 | 0.17 | 0.71 | mV |
| wake-up (3% of the settled rise) | 2.0 | 1.75 | 1.75 | ms |
| active power with a tone at FS/2 | 0.37 | 0.30 | 0.50 | uW |
| power-down supply current, analog | 0.05 | 0.04 | 1.3 | nA |
| reference current drawn in power-down | 10.0 | 9.1 | 11.4 | nA |
| current from vcm in power-down | 1.6 | 0.18 | 22.4 | nA |
| bias settling after enable or supply ramp | 0.30 | 0.41 | 0.25 | ms |
| phase margin of the rectifier's input loop, least state | 48.1 | 46.5 | 56.4 | deg |
| DC servo time constant | 0.47 | 0.46 | 0.48 | ms |
| DC servo residual at the rectifier | -0.002 | 0.003 | -0.31 | mV |

At both ends of supply and temperature at every process corner, the centre frequency spans 1686 to 2249 Hz and
the linear range 55.1 to 76.7 mV. Over the 20 mismatch samples the centre frequency spans 1824 to 2184 Hz at typ and
2101 to 2458 Hz at fast_hot. Over 10 samples the dynamic range spans 45.2 to 47.3 dB at typ and 44.3 to 46.9 dB at
slow_cold, track_db spans 19.7 to 21.2 dB at typ, and the linear range spans 45.1 to 77.8 mV at fast_hot. The 1% THD
input falls under FS on three of the 10 samples at slow_cold (36.1 mV least). The tracking of small levels fails
at the slow and fast corners, because a standing current in the rectifier sits against the peak current at
FS/128 (see signoff/pending).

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
level is 0.05, 0.17 and 0.71 mV at typ, slow_cold and fast_hot, and spans -2.35 to +1.09 mV over the ten
mismatch samples at typ, against a rise of 7.0 to 10.1 mV at FS/2. The host removes it by averaging env - env_ref over a silent frame after each wake-up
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
