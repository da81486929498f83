warpquad mismatch: a dark frame and a frame at 0.75 of full scale
.include $ROOT/blocks/warpquad.spice
.include $ROOT/benches/chain.inc

* Run frame 1 is dark and frame 2 at 0.75 of full scale. Frame 2 is read in the read-out tail.
ven en_src 0 {vdd}

* PHOTOCURRENT
iph1 pd1 VSS pwl 0 0 {light_at(2)} 0 {light_at(2)+10n} {0.75*ifs}
iph2 pd2 VSS pwl 0 0 {light_at(2)} 0 {light_at(2)+10n} {0.75*ifs}
iph3 pd3 VSS pwl 0 0 {light_at(2)} 0 {light_at(2)+10n} {0.75*ifs}
iph4 pd4 VSS pwl 0 0 {light_at(2)} 0 {light_at(2)+10n} {0.75*ifs}

* CHIP AND PIN LOAD
xchip VDD VSS ibias rstb gateb clamp sample pre read1 read2 read3 read4 pd1 pd2 pd3 pd4 out warpquad
cpin out VSS 2p

.save v(out) v(xchip.col1) v(xchip.col2) v(xchip.col3) v(xchip.col4)
+ v(xchip.xclamp1.x) v(xchip.xclamp2.x) v(xchip.xclamp3.x) v(xchip.xclamp4.x)
.tran 5n {read_at(2, 4) + 60n} 0 25n

* READ-OUT
.meas tran dark_q1 find v(out) at={read_at(1, 1)}
.meas tran dark_q2 find v(out) at={read_at(1, 2)}
.meas tran dark_q3 find v(out) at={read_at(1, 3)}
.meas tran dark_q4 find v(out) at={read_at(1, 4)}
.meas tran dark_ref find v(out) at={read_at(1, 0)}
.meas tran light_q1 find v(out) at={read_at(2, 1)}
.meas tran light_q2 find v(out) at={read_at(2, 2)}
.meas tran light_q3 find v(out) at={read_at(2, 3)}
.meas tran light_q4 find v(out) at={read_at(2, 4)}
.meas tran light_ref find v(out) at={read_at(2, 0)}

* COLUMNS AND CLAMP NODES
* Each column and clamp node 2 ns before the clamp opens (t_R) and before sample opens (t_S), in
* both frames, so that the pin's gain can be split into the column's and the clamp's.
.meas tran light_charge param='0.75*ifs*(cycle_sample-cycle_reference)*tclk'
.meas tran dark_col1_reference find v(xchip.col1) at={frame_at(1, cycle_reference)-2n}
.meas tran dark_col1_signal find v(xchip.col1) at={frame_at(1, cycle_sample)-2n}
.meas tran dark_col2_reference find v(xchip.col2) at={frame_at(1, cycle_reference)-2n}
.meas tran dark_col2_signal find v(xchip.col2) at={frame_at(1, cycle_sample)-2n}
.meas tran dark_col3_reference find v(xchip.col3) at={frame_at(1, cycle_reference)-2n}
.meas tran dark_col3_signal find v(xchip.col3) at={frame_at(1, cycle_sample)-2n}
.meas tran dark_col4_reference find v(xchip.col4) at={frame_at(1, cycle_reference)-2n}
.meas tran dark_col4_signal find v(xchip.col4) at={frame_at(1, cycle_sample)-2n}
.meas tran dark_x1_reference find v(xchip.xclamp1.x) at={frame_at(1, cycle_reference)-2n}
.meas tran dark_x1_signal find v(xchip.xclamp1.x) at={frame_at(1, cycle_sample)-2n}
.meas tran dark_x2_reference find v(xchip.xclamp2.x) at={frame_at(1, cycle_reference)-2n}
.meas tran dark_x2_signal find v(xchip.xclamp2.x) at={frame_at(1, cycle_sample)-2n}
.meas tran dark_x3_reference find v(xchip.xclamp3.x) at={frame_at(1, cycle_reference)-2n}
.meas tran dark_x3_signal find v(xchip.xclamp3.x) at={frame_at(1, cycle_sample)-2n}
.meas tran dark_x4_reference find v(xchip.xclamp4.x) at={frame_at(1, cycle_reference)-2n}
.meas tran dark_x4_signal find v(xchip.xclamp4.x) at={frame_at(1, cycle_sample)-2n}
.meas tran light_col1_reference find v(xchip.col1) at={frame_at(2, cycle_reference)-2n}
.meas tran light_col1_signal find v(xchip.col1) at={frame_at(2, cycle_sample)-2n}
.meas tran light_col2_reference find v(xchip.col2) at={frame_at(2, cycle_reference)-2n}
.meas tran light_col2_signal find v(xchip.col2) at={frame_at(2, cycle_sample)-2n}
.meas tran light_col3_reference find v(xchip.col3) at={frame_at(2, cycle_reference)-2n}
.meas tran light_col3_signal find v(xchip.col3) at={frame_at(2, cycle_sample)-2n}
.meas tran light_col4_reference find v(xchip.col4) at={frame_at(2, cycle_reference)-2n}
.meas tran light_col4_signal find v(xchip.col4) at={frame_at(2, cycle_sample)-2n}
.meas tran light_x1_reference find v(xchip.xclamp1.x) at={frame_at(2, cycle_reference)-2n}
.meas tran light_x1_signal find v(xchip.xclamp1.x) at={frame_at(2, cycle_sample)-2n}
.meas tran light_x2_reference find v(xchip.xclamp2.x) at={frame_at(2, cycle_reference)-2n}
.meas tran light_x2_signal find v(xchip.xclamp2.x) at={frame_at(2, cycle_sample)-2n}
.meas tran light_x3_reference find v(xchip.xclamp3.x) at={frame_at(2, cycle_reference)-2n}
.meas tran light_x3_signal find v(xchip.xclamp3.x) at={frame_at(2, cycle_sample)-2n}
.meas tran light_x4_reference find v(xchip.xclamp4.x) at={frame_at(2, cycle_reference)-2n}
.meas tran light_x4_signal find v(xchip.xclamp4.x) at={frame_at(2, cycle_sample)-2n}
.end
