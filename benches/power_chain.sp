warpquad power: analog chain and control drivers with the co-simulated sequencer
.include $ROOT/blocks/warpquad.spice
.include $ROOT/benches/chain.inc

* The co-simulated sequencer draws nothing, so vsupply carries the chip, the control drivers
* and the bench current. The kit-cell sequencer is measured on its own supply in
* power_sequencer.sp.
ven en_src 0 {vdd}

* PHOTOCURRENT
* Half of full scale on every quadrant
iph1 pd1 VSS {0.5*ifs}
iph2 pd2 VSS {0.5*ifs}
iph3 pd3 VSS {0.5*ifs}
iph4 pd4 VSS {0.5*ifs}

* CHIP AND PIN LOAD
xchip VDD VSS ibias rstb gateb clamp sample pre read1 read2 read3 read4 pd1 pd2 pd3 pd4 out warpquad
cpin out VSS 2p

.save i(vsupply) v(sync)
.tran 5n {frame_at(2, slot_cycles + 1)} 0 25n

* AVERAGE OVER THE FIRST RUN FRAME
* sync in the Q1 slot of frame 2 shows that the window lies on the sequencer's frame.
.meas tran supply_current avg i(vsupply) from={frame_at(1, 0)} to={frame_at(2, 0)}
.meas tran sync_rise when v(sync)={vdd/2} rise=1 from={frame_at(2, slot_cycles) - tclk/2}
+ to={frame_at(2, slot_cycles) + tclk/2}
.end
