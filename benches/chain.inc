.include $ROOT/benches/sources.inc

* CLOCK
* 20 MHz, made in the digital domain, because the co-simulated sequencer is the clock's only load
* here and reads it through an ideal threshold anyway. An analog pulse source puts four
* breakpoints in every cycle, and ngspice restarts its step at each: one run of the mismatch bench
* at tt (signoff sim, extracted core) took 47 s that way against 10 s this way, and its pin levels
* agree within 0.1 mV. The edges lie where
* the pad's 2 ns edges behind 100 ohm into 1 pF cross half supply, 1.1 ns after the edge begins
* (the kit-cell sequencer in power_sequencer.sp takes that analog pad through its clock receiver).
* Phase 0 puts the first rising edge at tclk/2, as the pad's pulse had it.
vclock_control clock_control 0 1
aclock clock_control d_clk clock_oscillator
.model clock_oscillator d_osc cntl_array=[0 2] freq_array=[{1/tclk} {1/tclk}] duty_cycle=0.5
+ init_phase=0 rise_delay=1.1n fall_delay=1.1n

* CLOCK TIME POINTS
* d_cosim advances Icarus once a step has converged, before the truncation-error test. A long
* step across a clock edge that this test then rejects leaves Icarus ahead of ngspice ('time
* reversal in Icarus Shim VPI', seen at t_R of the 100 times frame of the over-range bench).
* This constant source only sets a time point 0.5 ns before every clock edge, so the step that
* carries an edge is short and starts in the quiet before the controls move. It drives nothing.
vclock_marks clock_marks 0 pwl(0 0 {tclk/2} 0) td=0.6n r=0
rclock_marks clock_marks 0 1meg

* SEQUENCER
* One threshold, because an unknown state between two thresholds reaches Icarus as an extra
* posedge (0 to x, then x to 1), so the counter would step on both clock edges.
abridge_in [rst_n en] [d_rst_n d_en] bridge_in
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p

* d_cosim takes the first element of a list as the vector's most significant bit
asequencer [d_en d_rst_n d_clk] [d_sync d_read4 d_read3 d_read2 d_read1 d_pre d_sample d_clamp d_gateb d_rstb] sequencer_model
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
abridge_out [d_rstb d_gateb d_clamp d_sample d_pre d_read1 d_read2 d_read3 d_read4 d_sync]
+ [q_rstb q_gateb q_clamp q_sample q_pre q_read1 q_read2 q_read3 q_read4 q_sync] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n

.include $ROOT/benches/drivers.inc
