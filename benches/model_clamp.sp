warpquad model: one double-sampling clamp on its bus, five frames of column steps
* The column source stands for the pixel follower behind 10 kOhm. In run frames 1 to 5 it falls by
* 0, 0.1, 0.2, 0.3 and 0.4 VDD from t_R to t_S, at a steady rate from release to the next
* reset, as a lit column does. Each frame is read in the next one through the read gate onto a bus
* loaded by the output buffer's input and the wire estimate, with the sequencer's cycle numbers.
* The read shares the hold capacitor with a bus whose load includes the buffer's input, which is not
* a linear capacitor, so the model takes the read transfer at the five levels and not one ratio.
.include $ROOT/benches/frame.inc
.param edge=1n settle=20n
.param column_top={0.55*vdd}
.param step1=0 step2={0.1*vdd} step3={0.2*vdd} step4={0.3*vdd} step5={0.4*vdd}
.param run_cycles={cycle_sample - cycle_reference}
.param fall_cycles={frame_cycles - cycle_release}

* Start of the column's fall in frame k, and its level at the next reset
.func release_at(k) {frame_at(k, cycle_release)}
.func fall_end(k) {frame_at(k+1, 0)}

* SUPPLY AND BIAS
vsupply vdd_src 0 {vdd}
rsupply vdd_src VDD 0.5
vground VSS 0 0
ibench VDD ibias 5u
xbias VDD VSS ibias clamp sample gateb vbn vcn vbp vclamp vpre vfloor vclamp bias

* COLUMN
vcolumn column_source 0 pwl 0 {column_top}
+ {release_at(1)} {column_top} {fall_end(1)} {column_top - step1*fall_cycles/run_cycles}
+ {fall_end(1)+settle} {column_top}
+ {release_at(2)} {column_top} {fall_end(2)} {column_top - step2*fall_cycles/run_cycles}
+ {fall_end(2)+settle} {column_top}
+ {release_at(3)} {column_top} {fall_end(3)} {column_top - step3*fall_cycles/run_cycles}
+ {fall_end(3)+settle} {column_top}
+ {release_at(4)} {column_top} {fall_end(4)} {column_top - step4*fall_cycles/run_cycles}
+ {fall_end(4)+settle} {column_top}
+ {release_at(5)} {column_top} {fall_end(5)} {column_top - step5*fall_cycles/run_cycles}
+ {fall_end(5)+settle} {column_top}
rcolumn column_source col 10k

* CONTROLS
* As the sequencer gives them: a primed interval with clamp and sample closed, then in every frame
* reset to release, clamp from cycle 6 to t_R, sample from cycle 30 to t_S, and the Q1 read slot
vrstb rstb_source 0 pwl 0 0
+ {frame_at(1, cycle_release)} 0 {frame_at(1, cycle_release)+edge} {vdd} {frame_at(2, 0)} {vdd} {frame_at(2, 0)+edge} 0
+ {frame_at(2, cycle_release)} 0 {frame_at(2, cycle_release)+edge} {vdd} {frame_at(3, 0)} {vdd} {frame_at(3, 0)+edge} 0
+ {frame_at(3, cycle_release)} 0 {frame_at(3, cycle_release)+edge} {vdd} {frame_at(4, 0)} {vdd} {frame_at(4, 0)+edge} 0
+ {frame_at(4, cycle_release)} 0 {frame_at(4, cycle_release)+edge} {vdd} {frame_at(5, 0)} {vdd} {frame_at(5, 0)+edge} 0
+ {frame_at(5, cycle_release)} 0 {frame_at(5, cycle_release)+edge} {vdd} {frame_at(6, 0)} {vdd} {frame_at(6, 0)+edge} 0
vclamp_control clamp_source 0 pwl 0 {vdd} {t_run} {vdd} {t_run+edge} 0
+ {frame_at(1, cycle_clamp)} 0 {frame_at(1, cycle_clamp)+edge} {vdd} {frame_at(1, cycle_reference)} {vdd} {frame_at(1, cycle_reference)+edge} 0
+ {frame_at(2, cycle_clamp)} 0 {frame_at(2, cycle_clamp)+edge} {vdd} {frame_at(2, cycle_reference)} {vdd} {frame_at(2, cycle_reference)+edge} 0
+ {frame_at(3, cycle_clamp)} 0 {frame_at(3, cycle_clamp)+edge} {vdd} {frame_at(3, cycle_reference)} {vdd} {frame_at(3, cycle_reference)+edge} 0
+ {frame_at(4, cycle_clamp)} 0 {frame_at(4, cycle_clamp)+edge} {vdd} {frame_at(4, cycle_reference)} {vdd} {frame_at(4, cycle_reference)+edge} 0
+ {frame_at(5, cycle_clamp)} 0 {frame_at(5, cycle_clamp)+edge} {vdd} {frame_at(5, cycle_reference)} {vdd} {frame_at(5, cycle_reference)+edge} 0
+ {frame_at(6, cycle_clamp)} 0 {frame_at(6, cycle_clamp)+edge} {vdd}
vsample sample_source 0 pwl 0 {vdd} {t_run} {vdd} {t_run+edge} 0
+ {frame_at(1, cycle_hold)} 0 {frame_at(1, cycle_hold)+edge} {vdd} {frame_at(1, cycle_sample)} {vdd} {frame_at(1, cycle_sample)+edge} 0
+ {frame_at(2, cycle_hold)} 0 {frame_at(2, cycle_hold)+edge} {vdd} {frame_at(2, cycle_sample)} {vdd} {frame_at(2, cycle_sample)+edge} 0
+ {frame_at(3, cycle_hold)} 0 {frame_at(3, cycle_hold)+edge} {vdd} {frame_at(3, cycle_sample)} {vdd} {frame_at(3, cycle_sample)+edge} 0
+ {frame_at(4, cycle_hold)} 0 {frame_at(4, cycle_hold)+edge} {vdd} {frame_at(4, cycle_sample)} {vdd} {frame_at(4, cycle_sample)+edge} 0
+ {frame_at(5, cycle_hold)} 0 {frame_at(5, cycle_hold)+edge} {vdd} {frame_at(5, cycle_sample)} {vdd} {frame_at(5, cycle_sample)+edge} 0
vpre pre_source 0 pwl 0 {vdd}
+ {frame_at(2, 8)} {vdd} {frame_at(2, 8)+edge} 0 {frame_at(2, 12)} 0 {frame_at(2, 12)+edge} {vdd}
+ {frame_at(3, 8)} {vdd} {frame_at(3, 8)+edge} 0 {frame_at(3, 12)} 0 {frame_at(3, 12)+edge} {vdd}
+ {frame_at(4, 8)} {vdd} {frame_at(4, 8)+edge} 0 {frame_at(4, 12)} 0 {frame_at(4, 12)+edge} {vdd}
+ {frame_at(5, 8)} {vdd} {frame_at(5, 8)+edge} 0 {frame_at(5, 12)} 0 {frame_at(5, 12)+edge} {vdd}
+ {frame_at(6, 8)} {vdd} {frame_at(6, 8)+edge} 0 {frame_at(6, 12)} 0 {frame_at(6, 12)+edge} {vdd}
vread read_source 0 pwl 0 0
+ {frame_at(2, 8)} 0 {frame_at(2, 8)+edge} {vdd} {frame_at(2, 12)} {vdd} {frame_at(2, 12)+edge} 0
+ {frame_at(3, 8)} 0 {frame_at(3, 8)+edge} {vdd} {frame_at(3, 12)} {vdd} {frame_at(3, 12)+edge} 0
+ {frame_at(4, 8)} 0 {frame_at(4, 8)+edge} {vdd} {frame_at(4, 12)} {vdd} {frame_at(4, 12)+edge} 0
+ {frame_at(5, 8)} 0 {frame_at(5, 8)+edge} {vdd} {frame_at(5, 12)} {vdd} {frame_at(5, 12)+edge} 0
+ {frame_at(6, 8)} 0 {frame_at(6, 8)+edge} {vdd} {frame_at(6, 12)} {vdd} {frame_at(6, 12)+edge} 0
vgateb gateb_source 0 0
rrstb rstb_source rstb_in 1k
rgateb gateb_source gateb_in 1k
rclamp clamp_source clamp_in 1k
rsample sample_source sample_in 1k
rpre pre_source pre_in 1k
rread read_source read_in 1k
xdrive_rstb rstb_in VSS VSS VDD VDD rstb sky130_fd_sc_hd__buf_4
xdrive_gateb gateb_in VSS VSS VDD VDD gateb sky130_fd_sc_hd__buf_4
xdrive_clamp clamp_in VSS VSS VDD VDD clamp sky130_fd_sc_hd__buf_4
xdrive_sample sample_in VSS VSS VDD VDD sample sky130_fd_sc_hd__buf_4
xdrive_pre pre_in VSS VSS VDD VDD pre sky130_fd_sc_hd__buf_2
xdrive_read read_in VSS VSS VDD VDD read sky130_fd_sc_hd__buf_2

* CLAMP, BUS AND BUFFER
* 15 fF is the bus wire estimate between the clamps. The three other clamps hang on the bus with
* their read gates open, because their own bus wiring (about 16 fF a clamp when drawn) is part of
* what the hold capacitor shares with. The buffer's input and precharge gate load the bus as on
* chip, and the buffer drives the pin load.
xclamp VDD VSS col vclamp rstb clamp sample read bus cds_clamp
vidle_column idle_source 0 {column_top}
ridle_column idle_source idle_col 10k
xidle2 VDD VSS idle_col vclamp rstb clamp sample VSS bus cds_clamp
xidle3 VDD VSS idle_col vclamp rstb clamp sample VSS bus cds_clamp
xidle4 VDD VSS idle_col vclamp rstb clamp sample VSS bus cds_clamp
cbus bus VSS 15f
xbuffer VDD VSS vbp bus out pre vpre output_buffer
cpin out VSS 2p

.save v(col) v(xclamp.x) v(xclamp.h) v(vclamp) v(bus) i(vcolumn)
.tran 5n {frame_at(6, 12)} 0 5n

* FRAMES 1 TO 5
* Column and clamp node at release, just before t_R, just after t_R and just before t_S; the hold
* node before its read; the bus at the end of the reference slot and of the Q1 slot in the frame after.
.meas tran clamp_col_release1 find v(col) at={frame_at(1, cycle_release)}
.meas tran clamp_col_reference1 find v(col) at={frame_at(1, cycle_reference)-2n}
.meas tran clamp_col_open1 find v(col) at={frame_at(1, cycle_reference)+settle}
.meas tran clamp_col_signal1 find v(col) at={frame_at(1, cycle_sample)-2n}
.meas tran clamp_x_reference1 find v(xclamp.x) at={frame_at(1, cycle_reference)-2n}
.meas tran clamp_vclamp_reference1 find v(vclamp) at={frame_at(1, cycle_reference)-2n}
.meas tran clamp_x_open1 find v(xclamp.x) at={frame_at(1, cycle_reference)+settle}
.meas tran clamp_x_signal1 find v(xclamp.x) at={frame_at(1, cycle_sample)-2n}
.meas tran clamp_charge1 integ i(vcolumn) from={frame_at(1, cycle_reference)+settle} to={frame_at(1, cycle_sample)-2n}
.meas tran clamp_hold1 find v(xclamp.h) at={frame_at(2, 8)-2n}
.meas tran clamp_bus_reference1 find v(bus) at={read_at(1, 0)}
.meas tran clamp_bus_quadrant1 find v(bus) at={read_at(1, 1)}
.meas tran clamp_col_release2 find v(col) at={frame_at(2, cycle_release)}
.meas tran clamp_col_reference2 find v(col) at={frame_at(2, cycle_reference)-2n}
.meas tran clamp_col_open2 find v(col) at={frame_at(2, cycle_reference)+settle}
.meas tran clamp_col_signal2 find v(col) at={frame_at(2, cycle_sample)-2n}
.meas tran clamp_x_reference2 find v(xclamp.x) at={frame_at(2, cycle_reference)-2n}
.meas tran clamp_vclamp_reference2 find v(vclamp) at={frame_at(2, cycle_reference)-2n}
.meas tran clamp_x_open2 find v(xclamp.x) at={frame_at(2, cycle_reference)+settle}
.meas tran clamp_x_signal2 find v(xclamp.x) at={frame_at(2, cycle_sample)-2n}
.meas tran clamp_charge2 integ i(vcolumn) from={frame_at(2, cycle_reference)+settle} to={frame_at(2, cycle_sample)-2n}
.meas tran clamp_hold2 find v(xclamp.h) at={frame_at(3, 8)-2n}
.meas tran clamp_bus_reference2 find v(bus) at={read_at(2, 0)}
.meas tran clamp_bus_quadrant2 find v(bus) at={read_at(2, 1)}
.meas tran clamp_col_release3 find v(col) at={frame_at(3, cycle_release)}
.meas tran clamp_col_reference3 find v(col) at={frame_at(3, cycle_reference)-2n}
.meas tran clamp_col_open3 find v(col) at={frame_at(3, cycle_reference)+settle}
.meas tran clamp_col_signal3 find v(col) at={frame_at(3, cycle_sample)-2n}
.meas tran clamp_x_reference3 find v(xclamp.x) at={frame_at(3, cycle_reference)-2n}
.meas tran clamp_vclamp_reference3 find v(vclamp) at={frame_at(3, cycle_reference)-2n}
.meas tran clamp_x_open3 find v(xclamp.x) at={frame_at(3, cycle_reference)+settle}
.meas tran clamp_x_signal3 find v(xclamp.x) at={frame_at(3, cycle_sample)-2n}
.meas tran clamp_charge3 integ i(vcolumn) from={frame_at(3, cycle_reference)+settle} to={frame_at(3, cycle_sample)-2n}
.meas tran clamp_hold3 find v(xclamp.h) at={frame_at(4, 8)-2n}
.meas tran clamp_bus_reference3 find v(bus) at={read_at(3, 0)}
.meas tran clamp_bus_quadrant3 find v(bus) at={read_at(3, 1)}
.meas tran clamp_col_release4 find v(col) at={frame_at(4, cycle_release)}
.meas tran clamp_col_reference4 find v(col) at={frame_at(4, cycle_reference)-2n}
.meas tran clamp_col_open4 find v(col) at={frame_at(4, cycle_reference)+settle}
.meas tran clamp_col_signal4 find v(col) at={frame_at(4, cycle_sample)-2n}
.meas tran clamp_x_reference4 find v(xclamp.x) at={frame_at(4, cycle_reference)-2n}
.meas tran clamp_vclamp_reference4 find v(vclamp) at={frame_at(4, cycle_reference)-2n}
.meas tran clamp_x_open4 find v(xclamp.x) at={frame_at(4, cycle_reference)+settle}
.meas tran clamp_x_signal4 find v(xclamp.x) at={frame_at(4, cycle_sample)-2n}
.meas tran clamp_charge4 integ i(vcolumn) from={frame_at(4, cycle_reference)+settle} to={frame_at(4, cycle_sample)-2n}
.meas tran clamp_hold4 find v(xclamp.h) at={frame_at(5, 8)-2n}
.meas tran clamp_bus_reference4 find v(bus) at={read_at(4, 0)}
.meas tran clamp_bus_quadrant4 find v(bus) at={read_at(4, 1)}
.meas tran clamp_col_release5 find v(col) at={frame_at(5, cycle_release)}
.meas tran clamp_col_reference5 find v(col) at={frame_at(5, cycle_reference)-2n}
.meas tran clamp_col_open5 find v(col) at={frame_at(5, cycle_reference)+settle}
.meas tran clamp_col_signal5 find v(col) at={frame_at(5, cycle_sample)-2n}
.meas tran clamp_x_reference5 find v(xclamp.x) at={frame_at(5, cycle_reference)-2n}
.meas tran clamp_vclamp_reference5 find v(vclamp) at={frame_at(5, cycle_reference)-2n}
.meas tran clamp_x_open5 find v(xclamp.x) at={frame_at(5, cycle_reference)+settle}
.meas tran clamp_x_signal5 find v(xclamp.x) at={frame_at(5, cycle_sample)-2n}
.meas tran clamp_charge5 integ i(vcolumn) from={frame_at(5, cycle_reference)+settle} to={frame_at(5, cycle_sample)-2n}
.meas tran clamp_hold5 find v(xclamp.h) at={frame_at(6, 8)-2n}
.meas tran clamp_bus_reference5 find v(bus) at={read_at(5, 0)}
.meas tran clamp_bus_quadrant5 find v(bus) at={read_at(5, 1)}
.end
