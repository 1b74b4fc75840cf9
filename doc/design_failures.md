# Design failures

Each note gives what failed, its cause and its fix. Figures are from the schematic, run with the bench named.

## gm_dd lost its linear range to DIBL

The first gm_dd had one PMOS mirror, so the drain of the inp device sat on the mirror diode (about 0.9 V) and
the drain of the inn device on the output (vcm). `gm_linear` gave 25.6 mV at typ against the 50 mV that
equation (4) predicts at kappa 0.81. With an ideal mirror and both drains at one voltage the same pair gave
62 mV, and with the drains held 0.3 V apart it gave 20 mV. The cause is drain-induced barrier lowering in
the 2 um input devices, which makes the pair asymmetric. The fix is a symmetric output stage: both drains
sit on matched PMOS diodes, and the output is the difference of two PMOS copies, one of them turned by an
NMOS mirror.

## m = 0.5 by unit count gave a hump in gm

With both drains matched and each diffusor half of an input device, gm rose by 5% towards 36 mV before it
fell (22 mV at typ). The diffusors run at VDS near 0 and lack the DIBL boost of the saturated input devices,
so their effective strength is below half. A sweep of the diffusor width in `gm_linear` put the best span at
5 fingers of 1.1 um against the pair's 8 fingers of 1 um (67.8, 47.5 and 44.0 mV at typ, slow_cold and
fast_hot).

## The NMOS mirror of gm_dd ran out of saturation at fast_hot

At ff, 70 C a diode-connected W2/L8 NMOS carries 5 nA at a VGS of about 40 mV, under 2 Vt, so the diode
is not saturated and its copy at vcm carried 35% more current. Every cell then had an offset of 30 mV or
more, and `channel_ac` at fast_hot found f0 at 1.29 kHz with a Q near 1. The fix stacks a second diode on
the mirror's input and gives the output device a cascode on that stacked gate, so the copy sees exactly the
diode's own VDS. f0 at fast_hot then came back within 2% of its expected value.

## Noise put the dynamic range under 44 dB

With one gm_dd for each Gm, `dynamic_range` at typ gave 181 uV input-referred and 43.8 dB. The symmetric
output stage adds two mirrors' shot noise to the pair's. Each Gm of lp1 and bp2 is now two gm_dd in parallel
with twice the capacitance, which halves the noise power for the same f0. The same bench then gave 128.6 uV
and 46.9 dB at typ.

## Clamps that tunnel in power-down

The first clamps were long-L NMOS switches (W0.5 L4) with their gate on pd. In the kit's model an NMOS gate
at 1.32 V and 70 C tunnels about 4 nA/um2, so five clamps would have drawn tens of nA from the pd buffer.
The clamps of lp1 and bp2 are now W0.3 L0.5 devices.
