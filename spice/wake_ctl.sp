* wake_ctl: wake_seq as RTL in Icarus on its gated supply, held after ready by seq_hold, driving the channel through dig_buf

.subckt wake_ctl en rst_n clk pd_b pd boost boost_b ready ready_b vdd vss vhigh=1.2

* POWER GATE AND HOLD
* seq_hold cuts the counter's supply once ready is set and drives the buffers itself from then on.
Xhold en rst_n en_core pd_b_seq boost_seq ready_seq power_on pd_b_in boost_in ready_in vdd vss seq_hold
Xpower power_on vddl en_core vdd vss seq_power

* INPUT BRIDGES
* Both thresholds sit at one level. A band between them reads as x, and
* Verilog takes 0->x->1 on clk as two rising edges.
.model input_bridge adc_bridge(in_low=0.6 in_high=0.6)
Ainputs [%vd(clk vss) %vd(en_core vss) %vd(rst_n vss)] [clk_d en_d rst_n_d] input_bridge

* SEQUENCER
* en_core falls as soon as the supply is cut, which clears the RTL, so its outputs stand at 0 as an unpowered
* counter's would decay.
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_seq.vvp"]
Asequencer [clk_d en_d rst_n_d] [pd_b_d boost_d ready_d] sequencer

* OUTPUT BRIDGES
.model output_bridge dac_bridge(out_low=0 out_high={vhigh} out_undef={vhigh/2}
+ t_rise=20n t_fall=20n)
Aoutputs [pd_b_d boost_d ready_d] [pd_b_seq boost_seq ready_seq] output_bridge

* ISOLATION AND BUFFERS
Xpd_b pd_b_in en pd_b pd vdd vss dig_buf
Xboost boost_in en boost boost_b vdd vss dig_buf
Xready ready_in en ready ready_b vdd vss dig_buf

.ends wake_ctl
