warpquad model: whole chain, a dark frame and a graded frame for the transistor conversion gain
.include $ROOT/blocks/warpquad.spice
.include $ROOT/benches/chain.inc

* Run frame 1 is dark and run frame 2 holds Q1 to Q4 at 0.25, 0.5, 0.75 and 1 of full scale, set
* 500 ns into the frame while the pixels are in reset. Frame 2 is read in the read-out tail.
ven en_src 0 {vdd}

* SIMULATOR
* The default gmin across each pnp junction leaks more than the junction itself at 85 C, and the
* dark level is compared with the model's.
.option gmin=1e-15

* PHOTOCURRENT
.param level1=0.25 level2=0.5 level3=0.75 level4=1
iph1 pd1 VSS pwl 0 0 {light_at(2)} 0 {light_at(2)+10n} {level1*ifs}
iph2 pd2 VSS pwl 0 0 {light_at(2)} 0 {light_at(2)+10n} {level2*ifs}
iph3 pd3 VSS pwl 0 0 {light_at(2)} 0 {light_at(2)+10n} {level3*ifs}
iph4 pd4 VSS pwl 0 0 {light_at(2)} 0 {light_at(2)+10n} {level4*ifs}

* CHIP AND PIN LOAD
xchip VDD VSS ibias rstb gateb clamp sample pre read1 read2 read3 read4 pd1 pd2 pd3 pd4 out warpquad
cpin out VSS 2p

.save v(out)
.tran 5n {read_at(2, 4) + 60n} 0 25n

* READ-OUT
.meas tran frame_full_scale param='ifs'
.meas tran frame_level1 param='level1'
.meas tran frame_level2 param='level2'
.meas tran frame_level3 param='level3'
.meas tran frame_level4 param='level4'
.meas tran dark_q1 find v(out) at={read_at(1, 1)}
.meas tran dark_q2 find v(out) at={read_at(1, 2)}
.meas tran dark_q3 find v(out) at={read_at(1, 3)}
.meas tran dark_q4 find v(out) at={read_at(1, 4)}
.meas tran dark_ref find v(out) at={read_at(1, 0)}
.meas tran graded_q1 find v(out) at={read_at(2, 1)}
.meas tran graded_q2 find v(out) at={read_at(2, 2)}
.meas tran graded_q3 find v(out) at={read_at(2, 3)}
.meas tran graded_q4 find v(out) at={read_at(2, 4)}
.meas tran graded_ref find v(out) at={read_at(2, 0)}
.end
