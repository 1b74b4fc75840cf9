* BENCH SOURCES AND LEVELS
.param fs = 40m
.param vcm_level = 0.6
.param tone_hz = 2k

* microphone: source at vcm, 300 ohm, 10 pF
.subckt mic src in vss
Rmic src in 300
Cmic in vss 10p
.ends

* 10 nA PTAT reference at 27 C with a finite output impedance
.subckt ptat_ref out vss
Bref vss out I = 10n*(temper+273.15)/300.15
Rref out vss 1G
.ends

* host reference level through its own source resistance
.subckt host_vcm out vss
Vsrc raw vss {vcm_level}
Rsrc raw out 1k
.ends
