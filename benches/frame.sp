warpquad frame: dark, supply step, full scale, dim spot, bright spot twice, enable off and on, bright spot
.include $ROOT/blocks/warpquad.spice
.include $ROOT/benches/chain.inc

* FRAME TIMING
* en is high from the start and rst_n releases at 100 ns, so the primed interval (80 cycles)
* starts at 226 ns and run frame k at 4226 ns + (k-1) x 7.4 us. en drops during frame 6 after
* its read slots and rises again at 46.8 us, so a second primed interval runs before frame G1
* (50926 ns), which is read in frame G2 (58326 ns).

* SIMULATOR
* The default gmin of 1e-12 S across each pnp junction leaks 2.6 pA a cell, twice the junction's
* own leakage at 85 C, and would dominate the dark drift.
.option gmin=1e-15

* SUPPLY STEP
* 50 mV after the dark frame has been read, towards the middle of the supply range, so every
* spot is taken at another supply than the dark frame
.param supply_step={vdd > 1.7 ? -0.05 : 0.05} supply_step_time=13226n

* ENABLE
ven en_src 0 pwl 0 {vdd} 42826n {vdd} 42828n 0 46800n 0 46802n {vdd}

* PHOTOCURRENT
* Levels change 500 ns into a frame, while the pixels are still in reset.
* F1 dark, F2 full scale, F3 dim spot, F4 to G1 bright spot (Q1 0.8, Q2 0.6, Q3 0.2, Q4 0.4)
iph1 pd1 VSS pwl 0 0 12126n 0 12136n {ifs} 19526n {ifs} 19536n {0.16*ifs} 26926n {0.16*ifs} 26936n {0.8*ifs}
iph2 pd2 VSS pwl 0 0 12126n 0 12136n {ifs} 19526n {ifs} 19536n {0.12*ifs} 26926n {0.12*ifs} 26936n {0.6*ifs}
iph3 pd3 VSS pwl 0 0 12126n 0 12136n {ifs} 19526n {ifs} 19536n {0.04*ifs} 26926n {0.04*ifs} 26936n {0.2*ifs}
iph4 pd4 VSS pwl 0 0 12126n 0 12136n {ifs} 19526n {ifs} 19536n {0.08*ifs} 26926n {0.08*ifs} 26936n {0.4*ifs}

* CHIP AND PIN LOAD
xchip VDD VSS ibias rstb gateb clamp sample pre read1 read2 read3 read4 pd1 pd2 pd3 pd4 out warpquad
cpin out VSS 2p

.save v(out) v(sync) v(xchip.xclamp1.x) v(xchip.xclamp2.x) v(xchip.xclamp3.x) v(xchip.xclamp4.x)
.tran 5n 59.9u 0 25n

* READ-OUT
* Each frame is read in the next one: quadrant q at the end of its read slot, the reference
* (vclamp through the buffer) at the end of cycle 29.
.meas tran dark_q1 find v(out) at=11916n
.meas tran dark_q2 find v(out) at=12216n
.meas tran dark_q3 find v(out) at=12516n
.meas tran dark_q4 find v(out) at=12816n
.meas tran dark_ref find v(out) at=13116n
.meas tran full_q1 find v(out) at=19316n
.meas tran full_q2 find v(out) at=19616n
.meas tran full_q3 find v(out) at=19916n
.meas tran full_q4 find v(out) at=20216n
.meas tran full_ref find v(out) at=20516n
.meas tran dim_q1 find v(out) at=26716n
.meas tran dim_q2 find v(out) at=27016n
.meas tran dim_q3 find v(out) at=27316n
.meas tran dim_q4 find v(out) at=27616n
.meas tran dim_ref find v(out) at=27916n
.meas tran bright1_q1 find v(out) at=34116n
.meas tran bright1_q2 find v(out) at=34416n
.meas tran bright1_q3 find v(out) at=34716n
.meas tran bright1_q4 find v(out) at=35016n
.meas tran bright1_ref find v(out) at=35316n
.meas tran bright2_q1 find v(out) at=41516n
.meas tran bright2_q2 find v(out) at=41816n
.meas tran bright2_q3 find v(out) at=42116n
.meas tran bright2_q4 find v(out) at=42416n
.meas tran bright2_ref find v(out) at=42716n
.meas tran restart_q1 find v(out) at=58616n
.meas tran restart_q2 find v(out) at=58916n
.meas tran restart_q3 find v(out) at=59216n
.meas tran restart_q4 find v(out) at=59516n
.meas tran restart_ref find v(out) at=59816n

* SYNC
* Low in the first run frame after reset and after en, high in the next one
.meas tran sync_first find v(sync) at=4300n
.meas tran sync_second find v(sync) at=11700n
.meas tran sync_restart_first find v(sync) at=51000n
.meas tran sync_restart_second find v(sync) at=58400n

* DARK DRIFT OF X
* From 100 ns after t_R to t_S of the dark frame
.meas tran dark_x1_start find v(xchip.xclamp1.x) at=6626n
.meas tran dark_x1_end find v(xchip.xclamp1.x) at=11526n
.meas tran dark_x2_start find v(xchip.xclamp2.x) at=6626n
.meas tran dark_x2_end find v(xchip.xclamp2.x) at=11526n
.meas tran dark_x3_start find v(xchip.xclamp3.x) at=6626n
.meas tran dark_x3_end find v(xchip.xclamp3.x) at=11526n
.meas tran dark_x4_start find v(xchip.xclamp4.x) at=6626n
.meas tran dark_x4_end find v(xchip.xclamp4.x) at=11526n
.end
