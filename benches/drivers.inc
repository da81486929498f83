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
