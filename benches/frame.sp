warpquad frame: dark, supply step, full scale, dim spot, bright spot twice, enable off and on, bright spot
.include $ROOT/blocks/warpquad.spice
.include $ROOT/benches/chain.inc

* FRAME TIMING
* en is high from the start and rst_n releases at 100 ns, so the primed frame starts at 226 ns
* and run frame k starts at 7626 ns + (k-1) x 7.4 us. en drops during frame 6 after its read
* slots and rises again at 50.2 us, so a second primed frame runs before frame G1.

* SIMULATOR
* The default gmin of 1e-12 S across each pnp junction leaks 2.6 pA a cell, twice the junction's
* own leakage at 85 C, and would dominate the dark drift.
.option gmin=1e-15

* SUPPLY STEP
* 50 mV after the dark frame has been read, towards the middle of the supply range, so every
* spot is taken at another supply than the dark frame
.param supply_step={vdd > 1.7 ? -0.05 : 0.05} supply_step_time=16626n

* ENABLE
ven en_src 0 pwl 0 {vdd} 46226n {vdd} 46228n 0 50200n 0 50202n {vdd}

* PHOTOCURRENT
* Levels change 500 ns into a frame, while the pixels are still in reset.
* F1 dark, F2 full scale, F3 dim spot, F4 to G1 bright spot (Q1 0.8, Q2 0.6, Q3 0.2, Q4 0.4)
iph1 pd1 VSS pwl 0 0 15526n 0 15536n {ifs} 22926n {ifs} 22936n {0.16*ifs} 30326n {0.16*ifs} 30336n {0.8*ifs}
iph2 pd2 VSS pwl 0 0 15526n 0 15536n {ifs} 22926n {ifs} 22936n {0.12*ifs} 30326n {0.12*ifs} 30336n {0.6*ifs}
iph3 pd3 VSS pwl 0 0 15526n 0 15536n {ifs} 22926n {ifs} 22936n {0.04*ifs} 30326n {0.04*ifs} 30336n {0.2*ifs}
iph4 pd4 VSS pwl 0 0 15526n 0 15536n {ifs} 22926n {ifs} 22936n {0.08*ifs} 30326n {0.08*ifs} 30336n {0.4*ifs}

* CHIP AND PIN LOAD
xchip VDD VSS ibias rstb gateb clamp sample pre read1 read2 read3 read4 pd1 pd2 pd3 pd4 out warpquad
cpin out VSS 2p

.save v(out) v(sync) v(xchip.xclamp1.x) v(xchip.xclamp2.x) v(xchip.xclamp3.x) v(xchip.xclamp4.x)
.tran 5n 66.7u 0 25n

* READ-OUT
* Each frame is read in the next one: quadrant q at the end of its read slot, the reference
* (vclamp through the buffer) at the end of cycle 29.
.meas tran dark_q1 find v(out) at=15316n
.meas tran dark_q2 find v(out) at=15616n
.meas tran dark_q3 find v(out) at=15916n
.meas tran dark_q4 find v(out) at=16216n
.meas tran dark_ref find v(out) at=16516n
.meas tran full_q1 find v(out) at=22716n
.meas tran full_q2 find v(out) at=23016n
.meas tran full_q3 find v(out) at=23316n
.meas tran full_q4 find v(out) at=23616n
.meas tran full_ref find v(out) at=23916n
.meas tran dim_q1 find v(out) at=30116n
.meas tran dim_q2 find v(out) at=30416n
.meas tran dim_q3 find v(out) at=30716n
.meas tran dim_q4 find v(out) at=31016n
.meas tran dim_ref find v(out) at=31316n
.meas tran bright1_q1 find v(out) at=37516n
.meas tran bright1_q2 find v(out) at=37816n
.meas tran bright1_q3 find v(out) at=38116n
.meas tran bright1_q4 find v(out) at=38416n
.meas tran bright1_ref find v(out) at=38716n
.meas tran bright2_q1 find v(out) at=44916n
.meas tran bright2_q2 find v(out) at=45216n
.meas tran bright2_q3 find v(out) at=45516n
.meas tran bright2_q4 find v(out) at=45816n
.meas tran bright2_ref find v(out) at=46116n
.meas tran restart_q1 find v(out) at=65416n
.meas tran restart_q2 find v(out) at=65716n
.meas tran restart_q3 find v(out) at=66016n
.meas tran restart_q4 find v(out) at=66316n
.meas tran restart_ref find v(out) at=66616n

* SYNC
* Low in the first run frame after reset and after en, high in the next one
.meas tran sync_first find v(sync) at=7700n
.meas tran sync_second find v(sync) at=15100n
.meas tran sync_restart_first find v(sync) at=57800n
.meas tran sync_restart_second find v(sync) at=65200n

* DARK DRIFT OF X
* From 100 ns after t_R to t_S of the dark frame
.meas tran dark_x1_start find v(xchip.xclamp1.x) at=10026n
.meas tran dark_x1_end find v(xchip.xclamp1.x) at=14926n
.meas tran dark_x2_start find v(xchip.xclamp2.x) at=10026n
.meas tran dark_x2_end find v(xchip.xclamp2.x) at=14926n
.meas tran dark_x3_start find v(xchip.xclamp3.x) at=10026n
.meas tran dark_x3_end find v(xchip.xclamp3.x) at=14926n
.meas tran dark_x4_start find v(xchip.xclamp4.x) at=10026n
.meas tran dark_x4_end find v(xchip.xclamp4.x) at=14926n
.end
