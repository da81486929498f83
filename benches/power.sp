warpquad power: whole chain with the synthesised sequencer at transistor level
.include $ROOT/blocks/warpquad.spice
.include $ROOT/benches/sources.inc
.include $ROOT/build/sequencer_cells.spice

* SEQUENCER, KIT CELLS
* d_cosim draws no supply current, so the synthesised netlist runs here in its place.
ven en_src 0 {vdd}
xsequencer clk rst_n en q_rstb q_gateb q_clamp q_sample q_pre q_read1 q_read2 q_read3 q_read4 q_sync
+ VDD VSS sequencer

.include $ROOT/benches/drivers.inc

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
.tran 5n 15.1u 0 25n

* AVERAGE OVER THE FIRST RUN FRAME
* The bench current is drawn from VDD, so it is part of the supply current.
.meas tran supply_current avg i(vsupply) from=7626n to=15026n
.meas tran power_mw param='-supply_current*vdd*1e3'
.meas tran sync_second find v(sync) at=15050n
.end
