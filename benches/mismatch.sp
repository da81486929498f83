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

.save v(out)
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
.end
