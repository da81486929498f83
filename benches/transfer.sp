warpquad transfer: frames at 0 to 1.2 of full scale, all quadrants alike
.include $ROOT/blocks/warpquad.spice
.include $ROOT/benches/chain.inc

* FRAME TIMING
* The primed interval (80 cycles) starts at 226 ns and run frame k at 4226 ns + (k-1) x 7.4 us.
* Frame k is read in frame k+1, and the last one in the read-out tail.
ven en_src 0 {vdd}

* PHOTOCURRENT
* Frames 1 to 8 at 0, 0.25, 0.5, 0.75, 0.9, 1.0, 1.1 and 1.2 of full scale, each level set
* 500 ns into its frame while the pixels are in reset
iph1 pd1 VSS pwl 0 0 12126n {0*ifs} 12136n {0.25*ifs} 19526n {0.25*ifs} 19536n {0.5*ifs} 26926n {0.5*ifs} 26936n {0.75*ifs} 34326n {0.75*ifs} 34336n {0.9*ifs} 41726n {0.9*ifs} 41736n {1.0*ifs} 49126n {1.0*ifs} 49136n {1.1*ifs} 56526n {1.1*ifs} 56536n {1.2*ifs}
iph2 pd2 VSS pwl 0 0 12126n {0*ifs} 12136n {0.25*ifs} 19526n {0.25*ifs} 19536n {0.5*ifs} 26926n {0.5*ifs} 26936n {0.75*ifs} 34326n {0.75*ifs} 34336n {0.9*ifs} 41726n {0.9*ifs} 41736n {1.0*ifs} 49126n {1.0*ifs} 49136n {1.1*ifs} 56526n {1.1*ifs} 56536n {1.2*ifs}
iph3 pd3 VSS pwl 0 0 12126n {0*ifs} 12136n {0.25*ifs} 19526n {0.25*ifs} 19536n {0.5*ifs} 26926n {0.5*ifs} 26936n {0.75*ifs} 34326n {0.75*ifs} 34336n {0.9*ifs} 41726n {0.9*ifs} 41736n {1.0*ifs} 49126n {1.0*ifs} 49136n {1.1*ifs} 56526n {1.1*ifs} 56536n {1.2*ifs}
iph4 pd4 VSS pwl 0 0 12126n {0*ifs} 12136n {0.25*ifs} 19526n {0.25*ifs} 19536n {0.5*ifs} 26926n {0.5*ifs} 26936n {0.75*ifs} 34326n {0.75*ifs} 34336n {0.9*ifs} 41726n {0.9*ifs} 41736n {1.0*ifs} 49126n {1.0*ifs} 49136n {1.1*ifs} 56526n {1.1*ifs} 56536n {1.2*ifs}

* CHIP AND PIN LOAD
xchip VDD VSS ibias rstb gateb clamp sample pre read1 read2 read3 read4 pd1 pd2 pd3 pd4 out warpquad
cpin out VSS 2p

.save v(out)
.tran 5n 64.976u 0 25n

* READ-OUT
* Quadrant q at the end of its read slot, the reference at the end of cycle 29
.meas tran level1_q1 find v(out) at=11916n
.meas tran level1_q2 find v(out) at=12216n
.meas tran level1_q3 find v(out) at=12516n
.meas tran level1_q4 find v(out) at=12816n
.meas tran level1_ref find v(out) at=13116n
.meas tran level2_q1 find v(out) at=19316n
.meas tran level2_q2 find v(out) at=19616n
.meas tran level2_q3 find v(out) at=19916n
.meas tran level2_q4 find v(out) at=20216n
.meas tran level2_ref find v(out) at=20516n
.meas tran level3_q1 find v(out) at=26716n
.meas tran level3_q2 find v(out) at=27016n
.meas tran level3_q3 find v(out) at=27316n
.meas tran level3_q4 find v(out) at=27616n
.meas tran level3_ref find v(out) at=27916n
.meas tran level4_q1 find v(out) at=34116n
.meas tran level4_q2 find v(out) at=34416n
.meas tran level4_q3 find v(out) at=34716n
.meas tran level4_q4 find v(out) at=35016n
.meas tran level4_ref find v(out) at=35316n
.meas tran level5_q1 find v(out) at=41516n
.meas tran level5_q2 find v(out) at=41816n
.meas tran level5_q3 find v(out) at=42116n
.meas tran level5_q4 find v(out) at=42416n
.meas tran level5_ref find v(out) at=42716n
.meas tran level6_q1 find v(out) at=48916n
.meas tran level6_q2 find v(out) at=49216n
.meas tran level6_q3 find v(out) at=49516n
.meas tran level6_q4 find v(out) at=49816n
.meas tran level6_ref find v(out) at=50116n
.meas tran level7_q1 find v(out) at=56316n
.meas tran level7_q2 find v(out) at=56616n
.meas tran level7_q3 find v(out) at=56916n
.meas tran level7_q4 find v(out) at=57216n
.meas tran level7_ref find v(out) at=57516n
.meas tran level8_q1 find v(out) at=63716n
.meas tran level8_q2 find v(out) at=64016n
.meas tran level8_q3 find v(out) at=64316n
.meas tran level8_q4 find v(out) at=64616n
.meas tran level8_ref find v(out) at=64916n
.end
