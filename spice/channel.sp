* DORVOX CHANNEL
* vdda is the switched analog supply from the header in bias
.subckt channel in vcm iref en rst_n clk env env_ref ready vdd vss
Xctl en rst_n clk pd_b pd boost boost_b ready vdd vss wake_ctl vhigh={vdd}
Xbias iref vdda nbias ncas pbias pcas pd_b pd boost boost_b vdd vss bias

* BAND-PASS PATH
Xlp in lp vcm pd nbias ncas vdda vss lp1
Xbp lp bp vcm pd nbias ncas vdda vss bp2

* ENVELOPE
Xgr bp vs x nbias ncas vdda vss gm_dd
Xgl vcm envc envc nbias ncas vdda vss leak
Xrect x vs envc vcm pd_b pd nbias ncas pbias pcas vdda vss rect

* OUTPUT AND ITS BASELINE
Xfollower envc env nbias ncas vdda vss follower
Xreference vcm env_ref nbias ncas vdda vss follower
.ends
