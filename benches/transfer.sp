warpquad transfer: frames at 0 to 1.2 of full scale, all quadrants alike
.include $ROOT/blocks/warpquad.spice
.include $ROOT/benches/chain.inc

* FRAME TIMING
* The primed frame starts at 226 ns and run frame k at 7626 ns + (k-1) x 7.4 us. Frame k is
* read in frame k+1, and the last one in the read-out tail.
ven en_src 0 {vdd}

* PHOTOCURRENT
* Frames 1 to 8 at 0, 0.25, 0.5, 0.75, 0.9, 1.0, 1.1 and 1.2 of full scale, each level set
* 500 ns into its frame while the pixels are in reset
iph1 pd1 VSS pwl 0 0 15526n {0*ifs} 15536n {0.25*ifs} 22926n {0.25*ifs} 22936n {0.5*ifs} 30326n {0.5*ifs} 30336n {0.75*ifs} 37726n {0.75*ifs} 37736n {0.9*ifs} 45126n {0.9*ifs} 45136n {1.0*ifs} 52526n {1.0*ifs} 52536n {1.1*ifs} 59926n {1.1*ifs} 59936n {1.2*ifs}
iph2 pd2 VSS pwl 0 0 15526n {0*ifs} 15536n {0.25*ifs} 22926n {0.25*ifs} 22936n {0.5*ifs} 30326n {0.5*ifs} 30336n {0.75*ifs} 37726n {0.75*ifs} 37736n {0.9*ifs} 45126n {0.9*ifs} 45136n {1.0*ifs} 52526n {1.0*ifs} 52536n {1.1*ifs} 59926n {1.1*ifs} 59936n {1.2*ifs}
iph3 pd3 VSS pwl 0 0 15526n {0*ifs} 15536n {0.25*ifs} 22926n {0.25*ifs} 22936n {0.5*ifs} 30326n {0.5*ifs} 30336n {0.75*ifs} 37726n {0.75*ifs} 37736n {0.9*ifs} 45126n {0.9*ifs} 45136n {1.0*ifs} 52526n {1.0*ifs} 52536n {1.1*ifs} 59926n {1.1*ifs} 59936n {1.2*ifs}
iph4 pd4 VSS pwl 0 0 15526n {0*ifs} 15536n {0.25*ifs} 22926n {0.25*ifs} 22936n {0.5*ifs} 30326n {0.5*ifs} 30336n {0.75*ifs} 37726n {0.75*ifs} 37736n {0.9*ifs} 45126n {0.9*ifs} 45136n {1.0*ifs} 52526n {1.0*ifs} 52536n {1.1*ifs} 59926n {1.1*ifs} 59936n {1.2*ifs}

* CHIP AND PIN LOAD
xchip VDD VSS ibias rstb gateb clamp sample pre read1 read2 read3 read4 pd1 pd2 pd3 pd4 out warpquad
cpin out VSS 2p

.save v(out)
.tran 5n 68.376u 0 25n

* READ-OUT
* Quadrant q at the end of its read slot, the reference at the end of cycle 29
.meas tran level1_q1 find v(out) at=15316n
.meas tran level1_q2 find v(out) at=15616n
.meas tran level1_q3 find v(out) at=15916n
.meas tran level1_q4 find v(out) at=16216n
.meas tran level1_ref find v(out) at=16516n
.meas tran level2_q1 find v(out) at=22716n
.meas tran level2_q2 find v(out) at=23016n
.meas tran level2_q3 find v(out) at=23316n
.meas tran level2_q4 find v(out) at=23616n
.meas tran level2_ref find v(out) at=23916n
.meas tran level3_q1 find v(out) at=30116n
.meas tran level3_q2 find v(out) at=30416n
.meas tran level3_q3 find v(out) at=30716n
.meas tran level3_q4 find v(out) at=31016n
.meas tran level3_ref find v(out) at=31316n
.meas tran level4_q1 find v(out) at=37516n
.meas tran level4_q2 find v(out) at=37816n
.meas tran level4_q3 find v(out) at=38116n
.meas tran level4_q4 find v(out) at=38416n
.meas tran level4_ref find v(out) at=38716n
.meas tran level5_q1 find v(out) at=44916n
.meas tran level5_q2 find v(out) at=45216n
.meas tran level5_q3 find v(out) at=45516n
.meas tran level5_q4 find v(out) at=45816n
.meas tran level5_ref find v(out) at=46116n
.meas tran level6_q1 find v(out) at=52316n
.meas tran level6_q2 find v(out) at=52616n
.meas tran level6_q3 find v(out) at=52916n
.meas tran level6_q4 find v(out) at=53216n
.meas tran level6_ref find v(out) at=53516n
.meas tran level7_q1 find v(out) at=59716n
.meas tran level7_q2 find v(out) at=60016n
.meas tran level7_q3 find v(out) at=60316n
.meas tran level7_q4 find v(out) at=60616n
.meas tran level7_ref find v(out) at=60916n
.meas tran level8_q1 find v(out) at=67116n
.meas tran level8_q2 find v(out) at=67416n
.meas tran level8_q3 find v(out) at=67716n
.meas tran level8_q4 find v(out) at=68016n
.meas tran level8_ref find v(out) at=68316n
.end
