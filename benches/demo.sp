warpquad one frame: bright spot at typical
.include $ROOT/blocks/warpquad.spice
.include $ROOT/benches/chain.inc

* Run frame 1 holds the spot and is read out in frame 2.
ven en_src 0 {vdd}

* PHOTOCURRENT
* Bright spot, Q1 0.8, Q2 0.6, Q3 0.2, Q4 0.4 of full scale
iph1 pd1 VSS {0.8*ifs}
iph2 pd2 VSS {0.6*ifs}
iph3 pd3 VSS {0.2*ifs}
iph4 pd4 VSS {0.4*ifs}

* CHIP AND PIN LOAD
xchip VDD VSS ibias rstb gateb clamp sample pre read1 read2 read3 read4 pd1 pd2 pd3 pd4 out warpquad
cpin out VSS 2p

.save v(out)
.tran 5n {read_at(1, 4) + 60n} 0 25n

* READ-OUT
.meas tran spot_q1 find v(out) at={read_at(1, 1)}
.meas tran spot_q2 find v(out) at={read_at(1, 2)}
.meas tran spot_q3 find v(out) at={read_at(1, 3)}
.meas tran spot_q4 find v(out) at={read_at(1, 4)}
.meas tran spot_ref find v(out) at={read_at(1, 0)}
.end
