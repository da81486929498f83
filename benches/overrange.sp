warpquad over-range: one quadrant at 10, 100 and 1000 times full scale beside steady ones
.include $ROOT/blocks/warpquad.spice
.include $ROOT/benches/chain.inc

* FRAMES
* Run frames: 1 dark, 2 and 3 Q1 at full scale, 4 to 6 Q1 at 10, 100 and 1000 times full scale,
* 7 to 9 the spot (Q1 0.8). Q2, Q3 and Q4 stay at 0.5, 0.3 and 0.4 of full scale from frame 2 on, so
* frame 3 carries the same memory of its predecessor as the over-range frames and is their
* reference. Each frame is read in the next one, the last in the read-out tail.
* Frame 9 is read while a flash of 1000 times full scale on every quadrant starts in Q1's slot
* (cycle 10 of frame 10), and frame 8, read without it, is its reference.
ven en_src 0 {vdd}
.option gmin=1e-15

* PHOTOCURRENT
.param ramp=10n
iph1 pd1 VSS pwl 0 0 {light_at(2)} 0 {light_at(2)+ramp} {ifs}
+ {light_at(4)} {ifs} {light_at(4)+ramp} {10*ifs}
+ {light_at(5)} {10*ifs} {light_at(5)+ramp} {100*ifs}
+ {light_at(6)} {100*ifs} {light_at(6)+ramp} {1000*ifs}
+ {light_at(7)} {1000*ifs} {light_at(7)+ramp} {0.8*ifs}
+ {light_at(10)} {0.8*ifs} {light_at(10)+ramp} {1000*ifs}
iph2 pd2 VSS pwl 0 0 {light_at(2)} 0 {light_at(2)+ramp} {0.5*ifs}
+ {light_at(10)} {0.5*ifs} {light_at(10)+ramp} {1000*ifs}
iph3 pd3 VSS pwl 0 0 {light_at(2)} 0 {light_at(2)+ramp} {0.3*ifs}
+ {light_at(10)} {0.3*ifs} {light_at(10)+ramp} {1000*ifs}
iph4 pd4 VSS pwl 0 0 {light_at(2)} 0 {light_at(2)+ramp} {0.4*ifs}
+ {light_at(10)} {0.4*ifs} {light_at(10)+ramp} {1000*ifs}

* CHIP AND PIN LOAD
xchip VDD VSS ibias rstb gateb clamp sample pre read1 read2 read3 read4 pd1 pd2 pd3 pd4 out warpquad
cpin out VSS 2p

.save v(out) v(pd1) v(xchip.col1) v(xchip.xclamp1.x) v(xchip.xclamp1.h)
.tran 5n {read_at(9, 4) + 60n} 0 25n

* READ-OUT
.meas tran dark_q1 find v(out) at={read_at(1, 1)}
.meas tran dark_q2 find v(out) at={read_at(1, 2)}
.meas tran dark_q3 find v(out) at={read_at(1, 3)}
.meas tran dark_q4 find v(out) at={read_at(1, 4)}
.meas tran dark_ref find v(out) at={read_at(1, 0)}
.meas tran full_q1 find v(out) at={read_at(3, 1)}
.meas tran full_q2 find v(out) at={read_at(3, 2)}
.meas tran full_q3 find v(out) at={read_at(3, 3)}
.meas tran full_q4 find v(out) at={read_at(3, 4)}
.meas tran full_ref find v(out) at={read_at(3, 0)}
.meas tran over10_q1 find v(out) at={read_at(4, 1)}
.meas tran over10_q2 find v(out) at={read_at(4, 2)}
.meas tran over10_q3 find v(out) at={read_at(4, 3)}
.meas tran over10_q4 find v(out) at={read_at(4, 4)}
.meas tran over10_ref find v(out) at={read_at(4, 0)}
.meas tran over100_q1 find v(out) at={read_at(5, 1)}
.meas tran over100_q2 find v(out) at={read_at(5, 2)}
.meas tran over100_q3 find v(out) at={read_at(5, 3)}
.meas tran over100_q4 find v(out) at={read_at(5, 4)}
.meas tran over100_ref find v(out) at={read_at(5, 0)}
.meas tran over1000_q1 find v(out) at={read_at(6, 1)}
.meas tran over1000_q2 find v(out) at={read_at(6, 2)}
.meas tran over1000_q3 find v(out) at={read_at(6, 3)}
.meas tran over1000_q4 find v(out) at={read_at(6, 4)}
.meas tran over1000_ref find v(out) at={read_at(6, 0)}
.meas tran after_q1 find v(out) at={read_at(7, 1)}
.meas tran after_q2 find v(out) at={read_at(7, 2)}
.meas tran after_q3 find v(out) at={read_at(7, 3)}
.meas tran after_q4 find v(out) at={read_at(7, 4)}
.meas tran after_ref find v(out) at={read_at(7, 0)}
.meas tran steady_q1 find v(out) at={read_at(8, 1)}
.meas tran steady_q2 find v(out) at={read_at(8, 2)}
.meas tran steady_q3 find v(out) at={read_at(8, 3)}
.meas tran steady_q4 find v(out) at={read_at(8, 4)}
.meas tran steady_ref find v(out) at={read_at(8, 0)}
.meas tran flash_q1 find v(out) at={read_at(9, 1)}
.meas tran flash_q2 find v(out) at={read_at(9, 2)}
.meas tran flash_q3 find v(out) at={read_at(9, 3)}
.meas tran flash_q4 find v(out) at={read_at(9, 4)}
.meas tran flash_ref find v(out) at={read_at(9, 0)}

* FLOORS
* Lowest photodiode, column, clamp node and hold node of the over-range quadrant
.meas tran pd1_min min v(pd1) from={frame_at(4, 0)} to={frame_at(8, 0)}
.meas tran col1_min min v(xchip.col1) from={frame_at(4, 0)} to={frame_at(8, 0)}
.meas tran x1_min min v(xchip.xclamp1.x) from={frame_at(4, 0)} to={frame_at(8, 0)}
.meas tran h1_min min v(xchip.xclamp1.h) from={frame_at(4, 0)} to={frame_at(8, 0)}
.end
