[corner]
name = "typ"
temperature_c = 27
vdd_v = 1.2

[transconductor]
ib_a = 9.29708e-09
kappa = 0.812429608
m = 0.5
mirror_pole_hz = 68385.8586
output_conductance_s = 3.97156e-11
output_capacitance_f = 1.40722e-14
input_capacitance_f = 3.37136e-13
input_coupling_f = 1.71543e-14

[capacitors]
c1_f = 1.44806e-11
ca_f = 2.65947e-11
cb_f = 7.87422e-12
