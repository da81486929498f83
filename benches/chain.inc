* SUPPLY AND BIAS
vsupply vdd_src 0 {vdd}
rsupply vdd_src VDD 0.5
vground VSS 0 0
ibench VDD ibias 5u

* CLOCK AND RESET
* 20 MHz with 2 ns edges behind a 100 ohm source, received by a kit buffer as on chip
.param tclk=50n
vclock clk_src 0 pulse 0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk}
rclock clk_src clk_pad 100
vreset rst_src 0 pwl 0 0 {2*tclk} 0 {2*tclk+2n} {vdd}
rreset rst_src rst_pad 1k
renable en_src en_pad 1k
xclkin clk_pad VSS VSS VDD VDD clk_in sky130_fd_sc_hd__buf_2
xrstin rst_pad VSS VSS VDD VDD rst_in sky130_fd_sc_hd__buf_2
xenin en_pad VSS VSS VDD VDD en_in sky130_fd_sc_hd__buf_2

* SEQUENCER
abridge_in [clk_in rst_in en_in] [d_clk d_rst_n d_en] bridge_in
.model bridge_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p
asequencer [d_clk d_rst_n d_en] [d_rstb d_gateb d_clamp d_sample d_pre d_read1 d_read2 d_read3 d_read4 d_sync] sequencer_model
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
abridge_out [d_rstb d_gateb d_clamp d_sample d_pre d_read1 d_read2 d_read3 d_read4 d_sync]
+ [q_rstb q_gateb q_clamp q_sample q_pre q_read1 q_read2 q_read3 q_read4 q_sync] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n

* CONTROL DRIVERS
* The flip-flop outputs are modelled ideal up to here; the kit buffers give every control its real edge.
xdrive_rstb q_rstb VSS VSS VDD VDD rstb sky130_fd_sc_hd__buf_4
xdrive_gateb q_gateb VSS VSS VDD VDD gateb sky130_fd_sc_hd__buf_4
xdrive_clamp q_clamp VSS VSS VDD VDD clamp sky130_fd_sc_hd__buf_4
xdrive_sample q_sample VSS VSS VDD VDD sample sky130_fd_sc_hd__buf_4
xdrive_pre q_pre VSS VSS VDD VDD pre sky130_fd_sc_hd__buf_2
xdrive_read1 q_read1 VSS VSS VDD VDD read1 sky130_fd_sc_hd__buf_2
xdrive_read2 q_read2 VSS VSS VDD VDD read2 sky130_fd_sc_hd__buf_2
xdrive_read3 q_read3 VSS VSS VDD VDD read3 sky130_fd_sc_hd__buf_2
xdrive_read4 q_read4 VSS VSS VDD VDD read4 sky130_fd_sc_hd__buf_2
xdrive_sync q_sync VSS VSS VDD VDD sync sky130_fd_sc_hd__buf_2
csync_pin sync VSS 2p
