* DORVOX CHANNEL
* vdda is the switched analog supply from the header in bias. The state nodes are clamped to vcm during
* boost only: clamped through power-down, they would feed the host's vcm into the dead supply.
.subckt channel in_pin vcm_pin iref en rst_n clk env env_ref ready vdd vss
Xctl en rst_n clk pd_b pd boost boost_b ready ready_b vdd vss wake_ctl vhigh={vdd}
Xbias iref vdda nbias ncas pbias pcas pd_b pd boost boost_b vdd vss bias

* HOST PINS
* in and vcm are cut from the pins while pd is high, so that no input gate over a dead channel draws
* from the host. The vcm switch also carries the boost clamps' charge.
Xvcm_switch vcm_pin vcm pd vdd vss pin_switch
Xin_switch in_pin in pd vdd vss pin_switch

* BAND-PASS PATH
Xlp in lp vcm boost nbias ncas vdda vss lp1
Xbp lp bp vcm boost nbias ncas vdda vss bp2

* ENVELOPE
Xgr bp vs x nbias ncas vdda vss gm_dd
Xgl vcm envc envc nbias vdda vss leak
Xrect x vs envc vcm pd_b boost nbias ncas pbias pcas vdda vss rect

* OUTPUT AND ITS BASELINE
* The followers run from their own header and cascode line, so that the charge of a sample reaches
* neither vdda nor ncas. The line is tied to ncas until ready, so that it settles with the bias.
Xfsupply vdd pd ready_b ncas vddf ncasf vss follower_supply
Xfollower envc env nbias ncasf vddf vss follower
Xreference vcm env_ref nbias ncasf vddf vss follower
.ends
