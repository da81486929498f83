warpquad mismatch: a dark frame and a frame at 0.75 of full scale
.include $ROOT/blocks/warpquad.spice
.include $ROOT/benches/chain.inc

* FRAME TIMING
* The primed interval (80 cycles) starts at 226 ns, run frame 1 (dark) at 4226 ns and frame 2
* (0.75 of full scale) at 11626 ns. Frame 2 is read in the read-out tail.
ven en_src 0 {vdd}

* PHOTOCURRENT
iph1 pd1 VSS pwl 0 0 12126n 0 12136n {0.75*ifs}
iph2 pd2 VSS pwl 0 0 12126n 0 12136n {0.75*ifs}
iph3 pd3 VSS pwl 0 0 12126n 0 12136n {0.75*ifs}
iph4 pd4 VSS pwl 0 0 12126n 0 12136n {0.75*ifs}

* CHIP AND PIN LOAD
xchip VDD VSS ibias rstb gateb clamp sample pre read1 read2 read3 read4 pd1 pd2 pd3 pd4 out warpquad
cpin out VSS 2p

.save v(out)
.tran 5n 20.576u 0 25n

* READ-OUT
.meas tran dark_q1 find v(out) at=11916n
.meas tran dark_q2 find v(out) at=12216n
.meas tran dark_q3 find v(out) at=12516n
.meas tran dark_q4 find v(out) at=12816n
.meas tran dark_ref find v(out) at=13116n
.meas tran light_q1 find v(out) at=19316n
.meas tran light_q2 find v(out) at=19616n
.meas tran light_q3 find v(out) at=19916n
.meas tran light_q4 find v(out) at=20216n
.meas tran light_ref find v(out) at=20516n
.end
