.include $ROOT/benches/sources.inc

* SEQUENCER
* One threshold, because an unknown state between two thresholds reaches Icarus as an extra
* posedge (0 to x, then x to 1), so the counter would step on both clock edges.
abridge_in [clk rst_n en] [d_clk d_rst_n d_en] bridge_in
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p

* d_cosim takes the first element of a list as the vector's most significant bit
asequencer [d_en d_rst_n d_clk] [d_sync d_read4 d_read3 d_read2 d_read1 d_pre d_sample d_clamp d_gateb d_rstb] sequencer_model
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
abridge_out [d_rstb d_gateb d_clamp d_sample d_pre d_read1 d_read2 d_read3 d_read4 d_sync]
+ [q_rstb q_gateb q_clamp q_sample q_pre q_read1 q_read2 q_read3 q_read4 q_sync] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n

.include $ROOT/benches/drivers.inc
