warpquad transfer: frames at 0 to 1.6 of full scale, all quadrants alike
.include $ROOT/blocks/warpquad.spice
.include $ROOT/benches/chain.inc

* Run frames 1 to 11 at 0, 0.25, 0.5, 0.75, 0.9, 1, 1.1, 1.2, 1.3, 1.45 and 1.6 of full scale, each level set
* 500 ns into its frame while the pixels are in reset. Frame k is read in frame k+1, the last one in
* the read-out tail. The top frames lie past the column floor, so the 3% point is crossed at every corner.
ven en_src 0 {vdd}

* LEVELS
.param level1=0 level2=0.25 level3=0.5 level4=0.75 level5=0.9 level6=1 level7=1.1 level8=1.2 level9=1.3 level10=1.45 level11=1.6

* PHOTOCURRENT
iph1 pd1 VSS pwl 0 0
+ {light_at(2)} {level1*ifs} {light_at(2)+10n} {level2*ifs}
+ {light_at(3)} {level2*ifs} {light_at(3)+10n} {level3*ifs}
+ {light_at(4)} {level3*ifs} {light_at(4)+10n} {level4*ifs}
+ {light_at(5)} {level4*ifs} {light_at(5)+10n} {level5*ifs}
+ {light_at(6)} {level5*ifs} {light_at(6)+10n} {level6*ifs}
+ {light_at(7)} {level6*ifs} {light_at(7)+10n} {level7*ifs}
+ {light_at(8)} {level7*ifs} {light_at(8)+10n} {level8*ifs}
+ {light_at(9)} {level8*ifs} {light_at(9)+10n} {level9*ifs}
+ {light_at(10)} {level9*ifs} {light_at(10)+10n} {level10*ifs}
+ {light_at(11)} {level10*ifs} {light_at(11)+10n} {level11*ifs}
iph2 pd2 VSS pwl 0 0
+ {light_at(2)} {level1*ifs} {light_at(2)+10n} {level2*ifs}
+ {light_at(3)} {level2*ifs} {light_at(3)+10n} {level3*ifs}
+ {light_at(4)} {level3*ifs} {light_at(4)+10n} {level4*ifs}
+ {light_at(5)} {level4*ifs} {light_at(5)+10n} {level5*ifs}
+ {light_at(6)} {level5*ifs} {light_at(6)+10n} {level6*ifs}
+ {light_at(7)} {level6*ifs} {light_at(7)+10n} {level7*ifs}
+ {light_at(8)} {level7*ifs} {light_at(8)+10n} {level8*ifs}
+ {light_at(9)} {level8*ifs} {light_at(9)+10n} {level9*ifs}
+ {light_at(10)} {level9*ifs} {light_at(10)+10n} {level10*ifs}
+ {light_at(11)} {level10*ifs} {light_at(11)+10n} {level11*ifs}
iph3 pd3 VSS pwl 0 0
+ {light_at(2)} {level1*ifs} {light_at(2)+10n} {level2*ifs}
+ {light_at(3)} {level2*ifs} {light_at(3)+10n} {level3*ifs}
+ {light_at(4)} {level3*ifs} {light_at(4)+10n} {level4*ifs}
+ {light_at(5)} {level4*ifs} {light_at(5)+10n} {level5*ifs}
+ {light_at(6)} {level5*ifs} {light_at(6)+10n} {level6*ifs}
+ {light_at(7)} {level6*ifs} {light_at(7)+10n} {level7*ifs}
+ {light_at(8)} {level7*ifs} {light_at(8)+10n} {level8*ifs}
+ {light_at(9)} {level8*ifs} {light_at(9)+10n} {level9*ifs}
+ {light_at(10)} {level9*ifs} {light_at(10)+10n} {level10*ifs}
+ {light_at(11)} {level10*ifs} {light_at(11)+10n} {level11*ifs}
iph4 pd4 VSS pwl 0 0
+ {light_at(2)} {level1*ifs} {light_at(2)+10n} {level2*ifs}
+ {light_at(3)} {level2*ifs} {light_at(3)+10n} {level3*ifs}
+ {light_at(4)} {level3*ifs} {light_at(4)+10n} {level4*ifs}
+ {light_at(5)} {level4*ifs} {light_at(5)+10n} {level5*ifs}
+ {light_at(6)} {level5*ifs} {light_at(6)+10n} {level6*ifs}
+ {light_at(7)} {level6*ifs} {light_at(7)+10n} {level7*ifs}
+ {light_at(8)} {level7*ifs} {light_at(8)+10n} {level8*ifs}
+ {light_at(9)} {level8*ifs} {light_at(9)+10n} {level9*ifs}
+ {light_at(10)} {level9*ifs} {light_at(10)+10n} {level10*ifs}
+ {light_at(11)} {level10*ifs} {light_at(11)+10n} {level11*ifs}

* CHIP AND PIN LOAD
xchip VDD VSS ibias rstb gateb clamp sample pre read1 read2 read3 read4 pd1 pd2 pd3 pd4 out warpquad
cpin out VSS 2p

.save v(out)
.tran 5n {read_at(11, 4) + 60n} 0 25n

* READ-OUT
* Quadrant q 10 ns before the end of its read slot, the reference at the end of the reference slot
.meas tran level1_q1 find v(out) at={read_at(1, 1)}
.meas tran level1_q2 find v(out) at={read_at(1, 2)}
.meas tran level1_q3 find v(out) at={read_at(1, 3)}
.meas tran level1_q4 find v(out) at={read_at(1, 4)}
.meas tran level1_ref find v(out) at={read_at(1, 0)}
.meas tran level2_q1 find v(out) at={read_at(2, 1)}
.meas tran level2_q2 find v(out) at={read_at(2, 2)}
.meas tran level2_q3 find v(out) at={read_at(2, 3)}
.meas tran level2_q4 find v(out) at={read_at(2, 4)}
.meas tran level2_ref find v(out) at={read_at(2, 0)}
.meas tran level3_q1 find v(out) at={read_at(3, 1)}
.meas tran level3_q2 find v(out) at={read_at(3, 2)}
.meas tran level3_q3 find v(out) at={read_at(3, 3)}
.meas tran level3_q4 find v(out) at={read_at(3, 4)}
.meas tran level3_ref find v(out) at={read_at(3, 0)}
.meas tran level4_q1 find v(out) at={read_at(4, 1)}
.meas tran level4_q2 find v(out) at={read_at(4, 2)}
.meas tran level4_q3 find v(out) at={read_at(4, 3)}
.meas tran level4_q4 find v(out) at={read_at(4, 4)}
.meas tran level4_ref find v(out) at={read_at(4, 0)}
.meas tran level5_q1 find v(out) at={read_at(5, 1)}
.meas tran level5_q2 find v(out) at={read_at(5, 2)}
.meas tran level5_q3 find v(out) at={read_at(5, 3)}
.meas tran level5_q4 find v(out) at={read_at(5, 4)}
.meas tran level5_ref find v(out) at={read_at(5, 0)}
.meas tran level6_q1 find v(out) at={read_at(6, 1)}
.meas tran level6_q2 find v(out) at={read_at(6, 2)}
.meas tran level6_q3 find v(out) at={read_at(6, 3)}
.meas tran level6_q4 find v(out) at={read_at(6, 4)}
.meas tran level6_ref find v(out) at={read_at(6, 0)}
.meas tran level7_q1 find v(out) at={read_at(7, 1)}
.meas tran level7_q2 find v(out) at={read_at(7, 2)}
.meas tran level7_q3 find v(out) at={read_at(7, 3)}
.meas tran level7_q4 find v(out) at={read_at(7, 4)}
.meas tran level7_ref find v(out) at={read_at(7, 0)}
.meas tran level8_q1 find v(out) at={read_at(8, 1)}
.meas tran level8_q2 find v(out) at={read_at(8, 2)}
.meas tran level8_q3 find v(out) at={read_at(8, 3)}
.meas tran level8_q4 find v(out) at={read_at(8, 4)}
.meas tran level8_ref find v(out) at={read_at(8, 0)}
.meas tran level9_q1 find v(out) at={read_at(9, 1)}
.meas tran level9_q2 find v(out) at={read_at(9, 2)}
.meas tran level9_q3 find v(out) at={read_at(9, 3)}
.meas tran level9_q4 find v(out) at={read_at(9, 4)}
.meas tran level9_ref find v(out) at={read_at(9, 0)}
.meas tran level10_q1 find v(out) at={read_at(10, 1)}
.meas tran level10_q2 find v(out) at={read_at(10, 2)}
.meas tran level10_q3 find v(out) at={read_at(10, 3)}
.meas tran level10_q4 find v(out) at={read_at(10, 4)}
.meas tran level10_ref find v(out) at={read_at(10, 0)}
.meas tran level11_q1 find v(out) at={read_at(11, 1)}
.meas tran level11_q2 find v(out) at={read_at(11, 2)}
.meas tran level11_q3 find v(out) at={read_at(11, 3)}
.meas tran level11_q4 find v(out) at={read_at(11, 4)}
.meas tran level11_ref find v(out) at={read_at(11, 0)}
.end
