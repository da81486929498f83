warpquad power: whole chain with the synthesised sequencer at transistor level
.include $ROOT/blocks/warpquad.spice
.include $ROOT/benches/sources.inc
.include $ROOT/build/sequencer_cells.spice

* SIMULATOR
* With the default truncation-error tolerance ngspice steps across a clock edge and the flop's
* next state together, and the counter of the kit-cell sequencer jumps (46 to 59, 111 to 48).
* trtol=1 resolves every edge, for about 40% more CPU time.
.option trtol=1

* SEQUENCER, KIT CELLS
* d_cosim draws no supply current, so the synthesised netlist runs here in its place, behind the
* clock receiver that the flops have on chip.
ven en_src 0 {vdd}
xclock_receiver clk VSS VSS VDD VDD clk_core sky130_fd_sc_hd__clkbuf_4
xsequencer clk_core rst_n en q_rstb q_gateb q_clamp q_sample q_pre q_read1 q_read2 q_read3 q_read4 q_sync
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
.tran 5n 11.7u 0 25n

* AVERAGE OVER THE FIRST RUN FRAME
* The bench current is drawn from VDD, so it is part of the supply current. sync must rise at
* the start of frame 2 (11626 ns); a sequencer that miscounts leaves sync_rise unmeasured, and
* power_mw, which uses it, voids the run.
.meas tran supply_current avg i(vsupply) from=4226n to=11626n
.meas tran sync_rise when v(sync)=0.9 rise=1 from=11576n to=11676n
.meas tran power_mw param='-supply_current*vdd*1e3 + 0*sync_rise'
.end
