warpquad column: the detector core with its bias and clamp loads, one frame at 0.75 of full scale
.include $ROOT/blocks/bias.spice
.include $ROOT/blocks/cds_clamp.spice
.options reltol=1e-4 vntol=1e-7

* FRAME TIMING
* The frame's cycle numbers and the full-scale current of the chain benches. With no sequencer
* here, the primed interval (pixels in reset, clamp and sample on) runs from the start up to
* run frame 1.
.include $ROOT/benches/frame.inc
.param edge=1n
.param t_clamp={frame_at(1, cycle_clamp)}
.param t_hold={frame_at(1, cycle_hold)}
.param t_release={frame_at(1, cycle_release)}
.param t_reference={frame_at(1, cycle_reference)}
.param t_signal={frame_at(1, cycle_sample)}

* SUPPLY AND BIAS
vsupply vdd_src 0 {vdd}
rsupply vdd_src VDD 0.5
vground VSS 0 0
ibench VDD ibias 5u
xbias VDD VSS ibias clamp sample gateb vbn vcn vbp vclamp vpre vfloor vclamp bias

* CONTROLS
vrstb rstb_source 0 pwl 0 0 {t_release} 0 {t_release+edge} {vdd}
vgateb gateb_source 0 pwl 0 0 {t_signal+100n} 0
vclamp clamp_source 0 pwl 0 {vdd} {t_run} {vdd} {t_run+edge} 0 {t_clamp} 0 {t_clamp+edge} {vdd}
+ {t_reference} {vdd} {t_reference+edge} 0
vsample sample_source 0 pwl 0 {vdd} {t_run} {vdd} {t_run+edge} 0 {t_hold} 0 {t_hold+edge} {vdd}
+ {t_signal} {vdd} {t_signal+edge} 0
rrstb rstb_source rstb_in 1k
rgateb gateb_source gateb_in 1k
rclamp clamp_source clamp_in 1k
rsample sample_source sample_in 1k
xdrive_rstb rstb_in VSS VSS VDD VDD rstb sky130_fd_sc_hd__buf_4
xdrive_gateb gateb_in VSS VSS VDD VDD gateb sky130_fd_sc_hd__buf_4
xdrive_clamp clamp_in VSS VSS VDD VDD clamp sky130_fd_sc_hd__buf_4
xdrive_sample sample_in VSS VSS VDD VDD sample sky130_fd_sc_hd__buf_4
vread read 0 0

* PHOTOCURRENT
iph1 pd1 VSS {0.75*ifs}
iph2 pd2 VSS {0.75*ifs}
iph3 pd3 VSS {0.75*ifs}
iph4 pd4 VSS {0.75*ifs}

* CORE AND CLAMP LOADS
xcore VDD VSS rstb gateb vbn vcn vfloor pd1 pd2 pd3 pd4 col1 col2 col3 col4 detector_core
xclamp1 VDD VSS col1 vclamp rstb clamp sample read bus cds_clamp
xclamp2 VDD VSS col2 vclamp rstb clamp sample read bus cds_clamp
xclamp3 VDD VSS col3 vclamp rstb clamp sample read bus cds_clamp
xclamp4 VDD VSS col4 vclamp rstb clamp sample read bus cds_clamp
cbus bus VSS 15f

.save v(col1) v(col2) v(col3) v(col4)
.tran 5n {t_signal+100n}

* COLUMN LEVELS
* Read 2 ns before each control edge leaves its source.
.meas tran col1_reference find v(col1) at={t_reference-2n}
.meas tran col2_reference find v(col2) at={t_reference-2n}
.meas tran col3_reference find v(col3) at={t_reference-2n}
.meas tran col4_reference find v(col4) at={t_reference-2n}
.meas tran col1_signal find v(col1) at={t_signal-2n}
.meas tran col2_signal find v(col2) at={t_signal-2n}
.meas tran col3_signal find v(col3) at={t_signal-2n}
.meas tran col4_signal find v(col4) at={t_signal-2n}
.end
