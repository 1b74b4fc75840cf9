wake: a sign-off run's deck, cut short
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.option seed=1 reltol=1e-4
.temp 0
.param vdd=1.08
.include cells.spice
.param fs = 40m
Vdd vdd 0 {vdd}
.end
