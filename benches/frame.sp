warpquad frame: dark, supply step, full scale, dim spot, bright spot twice, enable off and on, bright spot
.include $ROOT/blocks/warpquad.spice
.include $ROOT/benches/chain.inc

* FRAMES
* Run frames: 1 dark, 2 full scale, 3 dim spot, 4 and 5 bright spot. en drops in frame 6 after its
* reference slot and rises again, so a second primed interval runs before frame G1 (bright spot
* again), which is read in the frame after it.

* SIMULATOR
* The default gmin of 1e-12 S across each pnp junction leaks 2.6 pA a cell, twice the junction's
* own leakage at 85 C, and would dominate the dark drift.
.option gmin=1e-15

* SUPPLY STEP
* 50 mV after the dark frame has been read, towards the middle of the supply range, so every
* spot is taken at another supply than the dark frame
.param supply_step={vdd > 1.7 ? -0.05 : 0.05} supply_step_time={frame_at(2, 32)}

* ENABLE
* en rises 26 ns before a clock edge, so the synchroniser passes it on that edge and the next,
* and the primed interval starts two cycles later.
.param t_en_off={frame_at(6, 32)} t_en_on={frame_at(6, 112) - 26n}
.param t_restart={frame_at(6, 194)}
.func restart_read(slot) {t_restart + tframe + (slot+1)*slot_cycles*tclk - 10n}
ven en_src 0 pwl 0 {vdd} {t_en_off} {vdd} {t_en_off+2n} 0 {t_en_on} 0 {t_en_on+2n} {vdd}

* PHOTOCURRENT
* Frame 1 dark, 2 full scale, 3 dim spot (0.2 of the bright one), 4 on bright spot
* (Q1 0.8, Q2 0.6, Q3 0.2, Q4 0.4)
iph1 pd1 VSS pwl 0 0 {light_at(2)} 0 {light_at(2)+10n} {ifs} {light_at(3)} {ifs} {light_at(3)+10n} {0.16*ifs} {light_at(4)} {0.16*ifs} {light_at(4)+10n} {0.8*ifs}
iph2 pd2 VSS pwl 0 0 {light_at(2)} 0 {light_at(2)+10n} {ifs} {light_at(3)} {ifs} {light_at(3)+10n} {0.12*ifs} {light_at(4)} {0.12*ifs} {light_at(4)+10n} {0.6*ifs}
iph3 pd3 VSS pwl 0 0 {light_at(2)} 0 {light_at(2)+10n} {ifs} {light_at(3)} {ifs} {light_at(3)+10n} {0.04*ifs} {light_at(4)} {0.04*ifs} {light_at(4)+10n} {0.2*ifs}
iph4 pd4 VSS pwl 0 0 {light_at(2)} 0 {light_at(2)+10n} {ifs} {light_at(3)} {ifs} {light_at(3)+10n} {0.08*ifs} {light_at(4)} {0.08*ifs} {light_at(4)+10n} {0.4*ifs}

* CHIP AND PIN LOAD
xchip VDD VSS ibias rstb gateb clamp sample pre read1 read2 read3 read4 pd1 pd2 pd3 pd4 out warpquad
cpin out VSS 2p

.save v(out) v(sync) v(xchip.xclamp1.x) v(xchip.xclamp2.x) v(xchip.xclamp3.x) v(xchip.xclamp4.x)
.tran 5n {restart_read(4) + 60n} 0 25n

* READ-OUT
* Quadrant q 10 ns before the end of its read slot, the reference at the end of the reference slot
.meas tran dark_q1 find v(out) at={read_at(1, 1)}
.meas tran dark_q2 find v(out) at={read_at(1, 2)}
.meas tran dark_q3 find v(out) at={read_at(1, 3)}
.meas tran dark_q4 find v(out) at={read_at(1, 4)}
.meas tran dark_ref find v(out) at={read_at(1, 0)}
.meas tran full_q1 find v(out) at={read_at(2, 1)}
.meas tran full_q2 find v(out) at={read_at(2, 2)}
.meas tran full_q3 find v(out) at={read_at(2, 3)}
.meas tran full_q4 find v(out) at={read_at(2, 4)}
.meas tran full_ref find v(out) at={read_at(2, 0)}
.meas tran dim_q1 find v(out) at={read_at(3, 1)}
.meas tran dim_q2 find v(out) at={read_at(3, 2)}
.meas tran dim_q3 find v(out) at={read_at(3, 3)}
.meas tran dim_q4 find v(out) at={read_at(3, 4)}
.meas tran dim_ref find v(out) at={read_at(3, 0)}
.meas tran bright1_q1 find v(out) at={read_at(4, 1)}
.meas tran bright1_q2 find v(out) at={read_at(4, 2)}
.meas tran bright1_q3 find v(out) at={read_at(4, 3)}
.meas tran bright1_q4 find v(out) at={read_at(4, 4)}
.meas tran bright1_ref find v(out) at={read_at(4, 0)}
.meas tran bright2_q1 find v(out) at={read_at(5, 1)}
.meas tran bright2_q2 find v(out) at={read_at(5, 2)}
.meas tran bright2_q3 find v(out) at={read_at(5, 3)}
.meas tran bright2_q4 find v(out) at={read_at(5, 4)}
.meas tran bright2_ref find v(out) at={read_at(5, 0)}
.meas tran restart_q1 find v(out) at={restart_read(1)}
.meas tran restart_q2 find v(out) at={restart_read(2)}
.meas tran restart_q3 find v(out) at={restart_read(3)}
.meas tran restart_q4 find v(out) at={restart_read(4)}
.meas tran restart_ref find v(out) at={restart_read(0)}

* SYNC
* In the Q1 slot: low in the first run frame after reset and after en, high in the next one
.meas tran sync_first find v(sync) at={frame_at(1, 7.5)}
.meas tran sync_second find v(sync) at={frame_at(2, 7.5)}
.meas tran sync_restart_first find v(sync) at={t_restart + 7.5*tclk}
.meas tran sync_restart_second find v(sync) at={t_restart + tframe + 7.5*tclk}

* IDLE PIN
* With en low the bus is held at vclamp, so the pin sits at the reference level.
.meas tran idle_out find v(out) at={t_en_on - 100n}

* DARK DRIFT OF X
* From 100 ns after t_R to t_S of the dark frame
.meas tran dark_x1_start find v(xchip.xclamp1.x) at={frame_at(1, cycle_reference) + 100n}
.meas tran dark_x1_end find v(xchip.xclamp1.x) at={frame_at(1, cycle_sample)}
.meas tran dark_x2_start find v(xchip.xclamp2.x) at={frame_at(1, cycle_reference) + 100n}
.meas tran dark_x2_end find v(xchip.xclamp2.x) at={frame_at(1, cycle_sample)}
.meas tran dark_x3_start find v(xchip.xclamp3.x) at={frame_at(1, cycle_reference) + 100n}
.meas tran dark_x3_end find v(xchip.xclamp3.x) at={frame_at(1, cycle_sample)}
.meas tran dark_x4_start find v(xchip.xclamp4.x) at={frame_at(1, cycle_reference) + 100n}
.meas tran dark_x4_end find v(xchip.xclamp4.x) at={frame_at(1, cycle_sample)}
.end
