warpquad power: synthesised sequencer at transistor level on its own supply
.include $ROOT/benches/sources.inc
.include $ROOT/build/sequencer_cells.spice

* SIMULATOR
* With the default truncation-error tolerance ngspice steps across a clock edge and the flop's
* next state together, and the counter of the kit-cell sequencer jumps (46 to 59, 111 to 48).
* trtol=1 resolves every edge. KLU solves this all-digital matrix in about a third less time
* than the default solver.
.option trtol=1 klu

* SEQUENCER SUPPLY
vsequencer sequencer_source 0 {vdd}
rsequencer sequencer_source vdd_sequencer 0.5

* CLOCK PAD
* 20 MHz with 2 ns edges behind a 100 ohm source into the pad capacitance
vclock clock_source 0 pulse 0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk}
rclock clock_source clk 100
cclock clk VSS 1p

* SEQUENCER, KIT CELLS
* The clock receiver belongs to the sequencer on chip, so it shares the measured supply.
ven en_src 0 {vdd}
xclock_receiver clk VSS VSS vdd_sequencer vdd_sequencer clk_core sky130_fd_sc_hd__clkbuf_4
xsequencer clk_core rst_n en q_rstb q_gateb q_clamp q_sample q_pre q_read1 q_read2 q_read3 q_read4 q_sync
+ vdd_sequencer VSS sequencer

* CONTROL DRIVERS
* The drivers load the flops as on chip, but run from VDD, which only the chain deck measures.
* With no chip here the bench current of sources.inc returns straight to ground.
.include $ROOT/benches/drivers.inc
vbias_return ibias VSS 0

.save i(vsequencer) v(sync)
.tran 5n {frame_at(2, slot_cycles + 1)} 0 25n

* AVERAGE OVER THE FIRST RUN FRAME
* sync rises as the Q1 slot of frame 2 opens. A sequencer that miscounts misses that window,
* and the run fails.
.meas tran supply_current avg i(vsequencer) from={frame_at(1, 0)} to={frame_at(2, 0)}
.meas tran sync_rise when v(sync)={vdd/2} rise=1 from={frame_at(2, slot_cycles) - tclk/2}
+ to={frame_at(2, slot_cycles) + tclk/2}
.end
