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
* Its current falls to zero as out nears vdd, like the PMOS output of a real reference, and the current
* is drawn from vss so that no supply figure counts it. 1 pF stands for the reference's pin and line.
.subckt ptat_ref out vdd vss
Bref vss out I = 10n*(temper+273.15)/300.15*tanh(v(vdd,out)/(2*8.617333e-5*(temper+273.15)))
Rref out vss 1G
Cref out vss 1p
.ends

* host reference level through its own source resistance
.subckt host_vcm out vss
Vsrc raw vss {vcm_level}
Rsrc raw out 1k
.ends

* always-on clock, 32.768 kHz, through its driver's resistance
.subckt clock out vss
Vclk raw vss pulse(0 {vdd} 10u 100n 100n 15.1588u 30.5176u)
Rclk raw out 1k
.ends

* sampling load of env and env_ref
.subckt sample_load node vss
XC node vss cap_cmim w=25.8u l=25.8u
.ends
