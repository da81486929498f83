warpquad clamp: four clamps on the bus, a dark frame and a column step, read as the sequencer reads them
.include $ROOT/blocks/bias.spice
.include $ROOT/blocks/output_buffer.spice
.include $ROOT/benches/frame.inc
.options reltol=1e-4 vntol=1e-7

* FRAME TIMING
* The primed interval (clamp and sample on) runs from the start up to run frame 1. Frame 1 is
* dark and frame 2 carries the step. Frame 1 is read out in frame 2 and frame 2 in frame 3.
.param edge=1n
.param t_step={frame_at(2, cycle_reference+4)}
.param t_end={frame_at(3, 5*slot_cycles)}

* COLUMN STEP
* 0.75 of the full-scale column swing. The column bench (signoff sim signoff/detector_core.toml
* column, extracted core, no mismatch) gives a 375.1 mV fall at 0.75 of full scale at ss_cold.
.param col_reset=0.85 col_step=0.375

* SUPPLY AND BIAS
vsupply vdd_src 0 {vdd}
rsupply vdd_src VDD 0.5
vground VSS 0 0
ibench VDD ibias 5u
xbias VDD VSS ibias clamp sample gateb vbn vcn vbp vclamp vpre vfloor vclamp bias

* COLUMNS
* The 10 kOhm source stands for the pixel follower. It falls after t_R and returns at the next
* pixel reset.
vcol1 col1_source 0 pwl 0 {col_reset} {t_step} {col_reset} {t_step+edge} {col_reset-col_step}
+ {frame_at(3, 0)} {col_reset-col_step} {frame_at(3, 0)+edge} {col_reset}
vcol2 col2_source 0 pwl 0 {col_reset} {t_step} {col_reset} {t_step+edge} {col_reset-col_step}
+ {frame_at(3, 0)} {col_reset-col_step} {frame_at(3, 0)+edge} {col_reset}
vcol3 col3_source 0 pwl 0 {col_reset} {t_step} {col_reset} {t_step+edge} {col_reset-col_step}
+ {frame_at(3, 0)} {col_reset-col_step} {frame_at(3, 0)+edge} {col_reset}
vcol4 col4_source 0 pwl 0 {col_reset} {t_step} {col_reset} {t_step+edge} {col_reset-col_step}
+ {frame_at(3, 0)} {col_reset-col_step} {frame_at(3, 0)+edge} {col_reset}
rcol1 col1_source col1 10k
rcol2 col2_source col2 10k
rcol3 col3_source col3 10k
rcol4 col4_source col4 10k

* PIXEL RESET, CLAMP AND SAMPLE
vrstb rstb_source 0 pwl 0 0
+ {frame_at(1, cycle_release)} 0 {frame_at(1, cycle_release)+edge} {vdd}
+ {frame_at(2, 0)} {vdd} {frame_at(2, 0)+edge} 0
+ {frame_at(2, cycle_release)} 0 {frame_at(2, cycle_release)+edge} {vdd}
+ {frame_at(3, 0)} {vdd} {frame_at(3, 0)+edge} 0
vclamp clamp_source 0 pwl 0 {vdd} {t_run} {vdd} {t_run+edge} 0
+ {frame_at(1, cycle_clamp)} 0 {frame_at(1, cycle_clamp)+edge} {vdd}
+ {frame_at(1, cycle_reference)} {vdd} {frame_at(1, cycle_reference)+edge} 0
+ {frame_at(2, cycle_clamp)} 0 {frame_at(2, cycle_clamp)+edge} {vdd}
+ {frame_at(2, cycle_reference)} {vdd} {frame_at(2, cycle_reference)+edge} 0
+ {frame_at(3, cycle_clamp)} 0 {frame_at(3, cycle_clamp)+edge} {vdd}
vsample sample_source 0 pwl 0 {vdd} {t_run} {vdd} {t_run+edge} 0
+ {frame_at(1, cycle_hold)} 0 {frame_at(1, cycle_hold)+edge} {vdd}
+ {frame_at(1, cycle_sample)} {vdd} {frame_at(1, cycle_sample)+edge} 0
+ {frame_at(2, cycle_hold)} 0 {frame_at(2, cycle_hold)+edge} {vdd}
+ {frame_at(2, cycle_sample)} {vdd} {frame_at(2, cycle_sample)+edge} 0

* PRECHARGE AND READ
* pre is on except while a read gate is, and each quadrant slot reads for its last four cycles.
vpre pre_source 0 pwl 0 {vdd}
+ {frame_at(1, 8)} {vdd} {frame_at(1, 8)+edge} 0 {frame_at(1, 12)} 0 {frame_at(1, 12)+edge} {vdd}
+ {frame_at(1, 14)} {vdd} {frame_at(1, 14)+edge} 0 {frame_at(1, 18)} 0 {frame_at(1, 18)+edge} {vdd}
+ {frame_at(1, 20)} {vdd} {frame_at(1, 20)+edge} 0 {frame_at(1, 24)} 0 {frame_at(1, 24)+edge} {vdd}
+ {frame_at(1, 26)} {vdd} {frame_at(1, 26)+edge} 0 {frame_at(1, 30)} 0 {frame_at(1, 30)+edge} {vdd}
+ {frame_at(2, 8)} {vdd} {frame_at(2, 8)+edge} 0 {frame_at(2, 12)} 0 {frame_at(2, 12)+edge} {vdd}
+ {frame_at(2, 14)} {vdd} {frame_at(2, 14)+edge} 0 {frame_at(2, 18)} 0 {frame_at(2, 18)+edge} {vdd}
+ {frame_at(2, 20)} {vdd} {frame_at(2, 20)+edge} 0 {frame_at(2, 24)} 0 {frame_at(2, 24)+edge} {vdd}
+ {frame_at(2, 26)} {vdd} {frame_at(2, 26)+edge} 0 {frame_at(2, 30)} 0 {frame_at(2, 30)+edge} {vdd}
+ {frame_at(3, 8)} {vdd} {frame_at(3, 8)+edge} 0 {frame_at(3, 12)} 0 {frame_at(3, 12)+edge} {vdd}
+ {frame_at(3, 14)} {vdd} {frame_at(3, 14)+edge} 0 {frame_at(3, 18)} 0 {frame_at(3, 18)+edge} {vdd}
+ {frame_at(3, 20)} {vdd} {frame_at(3, 20)+edge} 0 {frame_at(3, 24)} 0 {frame_at(3, 24)+edge} {vdd}
+ {frame_at(3, 26)} {vdd} {frame_at(3, 26)+edge} 0
vread1 read1_source 0 pwl 0 0
+ {frame_at(1, 8)} 0 {frame_at(1, 8)+edge} {vdd} {frame_at(1, 12)} {vdd} {frame_at(1, 12)+edge} 0
+ {frame_at(2, 8)} 0 {frame_at(2, 8)+edge} {vdd} {frame_at(2, 12)} {vdd} {frame_at(2, 12)+edge} 0
+ {frame_at(3, 8)} 0 {frame_at(3, 8)+edge} {vdd} {frame_at(3, 12)} {vdd} {frame_at(3, 12)+edge} 0
vread2 read2_source 0 pwl 0 0
+ {frame_at(1, 14)} 0 {frame_at(1, 14)+edge} {vdd} {frame_at(1, 18)} {vdd} {frame_at(1, 18)+edge} 0
+ {frame_at(2, 14)} 0 {frame_at(2, 14)+edge} {vdd} {frame_at(2, 18)} {vdd} {frame_at(2, 18)+edge} 0
+ {frame_at(3, 14)} 0 {frame_at(3, 14)+edge} {vdd} {frame_at(3, 18)} {vdd} {frame_at(3, 18)+edge} 0
vread3 read3_source 0 pwl 0 0
+ {frame_at(1, 20)} 0 {frame_at(1, 20)+edge} {vdd} {frame_at(1, 24)} {vdd} {frame_at(1, 24)+edge} 0
+ {frame_at(2, 20)} 0 {frame_at(2, 20)+edge} {vdd} {frame_at(2, 24)} {vdd} {frame_at(2, 24)+edge} 0
+ {frame_at(3, 20)} 0 {frame_at(3, 20)+edge} {vdd} {frame_at(3, 24)} {vdd} {frame_at(3, 24)+edge} 0
vread4 read4_source 0 pwl 0 0
+ {frame_at(1, 26)} 0 {frame_at(1, 26)+edge} {vdd} {frame_at(1, 30)} {vdd} {frame_at(1, 30)+edge} 0
+ {frame_at(2, 26)} 0 {frame_at(2, 26)+edge} {vdd} {frame_at(2, 30)} {vdd} {frame_at(2, 30)+edge} 0
+ {frame_at(3, 26)} 0 {frame_at(3, 26)+edge} {vdd}

* CONTROL DRIVERS
vgateb gateb_source 0 0
rrstb rstb_source rstb_in 1k
rgateb gateb_source gateb_in 1k
rclamp clamp_source clamp_in 1k
rsample sample_source sample_in 1k
rpre pre_source pre_in 1k
rread1 read1_source read1_in 1k
rread2 read2_source read2_in 1k
rread3 read3_source read3_in 1k
rread4 read4_source read4_in 1k
xdrive_rstb rstb_in VSS VSS VDD VDD rstb sky130_fd_sc_hd__buf_4
xdrive_gateb gateb_in VSS VSS VDD VDD gateb sky130_fd_sc_hd__buf_4
xdrive_clamp clamp_in VSS VSS VDD VDD clamp sky130_fd_sc_hd__buf_4
xdrive_sample sample_in VSS VSS VDD VDD sample sky130_fd_sc_hd__buf_4
xdrive_pre pre_in VSS VSS VDD VDD pre sky130_fd_sc_hd__buf_2
xdrive_read1 read1_in VSS VSS VDD VDD read1 sky130_fd_sc_hd__buf_2
xdrive_read2 read2_in VSS VSS VDD VDD read2 sky130_fd_sc_hd__buf_2
xdrive_read3 read3_in VSS VSS VDD VDD read3 sky130_fd_sc_hd__buf_2
xdrive_read4 read4_in VSS VSS VDD VDD read4 sky130_fd_sc_hd__buf_2

* CLAMPS, BUS AND BUFFER
xclamp1 VDD VSS col1 vclamp rstb clamp sample read1 bus cds_clamp
xclamp2 VDD VSS col2 vclamp rstb clamp sample read2 bus cds_clamp
xclamp3 VDD VSS col3 vclamp rstb clamp sample read3 bus cds_clamp
xclamp4 VDD VSS col4 vclamp rstb clamp sample read4 bus cds_clamp
xbuffer VDD VSS vbp bus out pre vpre output_buffer
cbus bus VSS 15f        $ wire loads as estimated at the top level
cvclamp vclamp VSS 40f
cout out VSS 30f
cpin out VSS 2p

.save v(out) v(col1) v(col2) v(col3) v(col4)
.tran 5n {t_end} 0 25n

* COLUMN LEVELS
* Before the step and 2 ns before sample leaves its source
.meas tran col1_before find v(col1) at={t_step-2n}
.meas tran col2_before find v(col2) at={t_step-2n}
.meas tran col3_before find v(col3) at={t_step-2n}
.meas tran col4_before find v(col4) at={t_step-2n}
.meas tran col1_after find v(col1) at={frame_at(2, cycle_sample)-2n}
.meas tran col2_after find v(col2) at={frame_at(2, cycle_sample)-2n}
.meas tran col3_after find v(col3) at={frame_at(2, cycle_sample)-2n}
.meas tran col4_after find v(col4) at={frame_at(2, cycle_sample)-2n}

* READ-OUT
.meas tran dark_ref find v(out) at={read_at(1, 0)}
.meas tran dark_q1 find v(out) at={read_at(1, 1)}
.meas tran dark_q2 find v(out) at={read_at(1, 2)}
.meas tran dark_q3 find v(out) at={read_at(1, 3)}
.meas tran dark_q4 find v(out) at={read_at(1, 4)}
.meas tran step_ref find v(out) at={read_at(2, 0)}
.meas tran step_q1 find v(out) at={read_at(2, 1)}
.meas tran step_q2 find v(out) at={read_at(2, 2)}
.meas tran step_q3 find v(out) at={read_at(2, 3)}
.meas tran step_q4 find v(out) at={read_at(2, 4)}
.end
