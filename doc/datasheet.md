# warpquad datasheet

warpquad is a 2x2 near-infrared quadrant-detector readout on SKY130, delivered as hard IP for an
850 nm optical-link transceiver. The laser spot falls on four quadrants of n-well photodiodes.
From their four signals the host finds where the spot lies, for lens alignment, and how much
light arrives, for power monitoring. Every quadrant integrates for 5 us, a switched-capacitor
clamp takes the correlated double sample, and the four levels leave in a fixed order on one analog
pin that drives 2 pF. A frame sequencer on sky130_fd_sc_hd cells runs the frame from a 20 MHz
clock.

The main figure is the conversion-gain mismatch between quadrants after double sampling: its sigma
over 40 mismatch samples at 1.62 V is @gain_mismatch_tt@ at tt and @gain_mismatch_ss@ at
ss_cold, against a limit of 1%.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| ibias | input | 5 uA bias current into the IP |
| clk | input | 20 MHz frame clock |
| rst_n | input | asynchronous reset, active low |
| en | input | enable, asynchronous, synchronised inside |
| pd1 to pd4 | analog | quadrant photodiodes (Q1 upper right, Q2 upper left, Q3 lower left, Q4 lower right) |
| out | analog output | reference and quadrant levels in read order, into 2 pF |
| sync | output | high in the Q1 read slot of a frame that carries integrated data |

## Frame

A frame is 174 cycles of the 20 MHz clock (8.7 us). The levels of frame n are read out in the
first 30 cycles of frame n+1, while the pixels of frame n+1 are held in reset.

| Cycle | Event |
|---|---|
| 0 to 5 | reference slot: pre is on, so the pin shows vclamp through the buffer |
| 6 to 29 | read slots Q1 to Q4, each two cycles of pre and four of read_q |
| 6 | clamp closes, and each X node returns to its reference |
| 30 | sample closes, and each hold capacitor returns to the reference |
| 70 | rstb rises and integration starts |
| 72 | clamp opens and the reference level is sampled (t_R) |
| 172 | sample opens and the signal is held (t_S = t_R + 5 us) |

![Frame timing](figures/frame_timing.png)

The signal of a quadrant is the reference slot minus its own slot. The zero level therefore never
comes from a dark frame, and a slow drift of the supply cancels. The spot position is
x = (S1 + S4 - S2 - S3) / S and y = (S1 + S2 - S3 - S4) / S, where S is the sum of the four
signals and also the power monitor.

After reset, or when en rises, the sequencer first runs a primed interval of 80 cycles with the
pixels in reset, the columns on and clamp and sample closed. sync stays low in the frame after it,
because that frame's slots read only the primed interval. While en is low the pixels stay in reset,
the columns carry no current, the bias and vclamp stay on, and pre holds the pin at vclamp.

The full-scale photocurrent is 41.4 nA a quadrant, which integrates 207 fC in 5 us and fills the
linear swing at 1.62 V, slow, 85 C.

## Pixel

Each quadrant is 64 pnp_05v5 cells in parallel with base and emitter on the photodiode node pd.
The n-well to substrate junction of each cell is the detector, and it integrates on its own
junction capacitance (about 321 fF a quadrant with the follower gate and wiring, from the pixel
model). A pfet_01v8 resets pd, an nfet_01v8_lvt follower drives the column, and a pfet_01v8 in
the follower's drain gates the column.

The pfet reset takes pd to the full supply. An nfet reset would stop one threshold below it, at
least 0.65 V at ss_cold (the gm/ID tables give 0.648 V for nfet_01v8 at L = 1 um and no body
bias, more with pd near 1 V). With pd reset to 0.97 V at 1.62 V, the pixel model
(model/pixel.py) puts the column top at 0.39 V at ss_cold, against 0.955 V with the pfet, which
is the knee of the column sink and leaves no swing. The pfet also leaves no image lag, because a
hard reset does not depend on the last frame's level.

The lvt follower saves gate-source drop. The gm/ID tables give 0.546 V of threshold for
nfet_01v8_lvt against 0.648 V for nfet_01v8 at L = 1 um at ss_cold (0.483 V against 0.589 V at
tt), so the column sits about 0.10 V higher for the same pd. The pixel model's figures at each
corner, for the full-scale current:

| Corner | Column top | Column at full scale | pd span | Column span | Output span | Follower gain |
|---|---|---|---|---|---|---|
| tt | 1.160 V | 0.576 V | 651 mV | 572 mV | 467 mV | 0.878 |
| ss_cold | 0.955 V | 0.374 V | 653 mV | 569 mV | 464 mV | 0.872 |
| ss_hot | 1.015 V | 0.452 V | 632 mV | 551 mV | 450 mV | 0.874 |
| ff_hot | 1.373 V | 0.780 V | 658 mV | 582 mV | 475 mV | 0.884 |

These come from `python3 -m model.pixel` (the analytic model with the kit's junction parameters
and a follower fitted to the kit's model), not from a circuit simulation.

## Electrical characteristics

@electrical_table@

## Curves

The curves are drawn by `make datasheet` (doc/plots.py) from `signoff sim` runs of this project
on the extracted core and the schematic of the other blocks.

![Transfer](figures/transfer.png)

The transfer curve of Q1 at every corner, dark frame subtracted, with its deviation from the best
straight line up to full scale (207 fC, grey line). Beyond full scale the column reaches its
sink's knee and the curve bends, first at the slow corners.

![Settling](figures/settling.png)

The pin at tt reading a high and then a low held level into 2 pF, and the distance from the final
value on a log scale. The red line is 0.4 mV, 0.1% of a 400 mV step.

![Loop gain](figures/loop_gain.png)

The output buffer's loop gain and phase at tt as a unity follower into 2 pF, with the output at
0.15 V and at vclamp. The red line marks the phase at which the margin would be 55 degrees.

![Noise](figures/noise.png)

The .noise spectra at tt of the column and of the pin with the precharge or a read gate on. The
noise figure of the table integrates these over each source's own interval of the frame and adds
the sampled kT/C, so it is an estimate. ngspice has no periodic noise analysis, and its devices are
silent in a transient run.

## Dark level

With no light a quadrant's signal is not zero. Junction leakage and the clamp's charge injection
leave a dark level, the reference slot minus the quadrant slot:

@dark_level_table@

A user removes it by taking one frame with the laser off and subtracting its four signals from
every later frame. Without that step a dim spot reads its position and its power slightly off,
because the dark level is a larger share of a small signal.

## Light past full scale

A quadrant lit past full scale reads at least its full-scale signal, up to 1000 times full scale,
and the other three quadrants stay within 0.5% in that frame and the next. Floors on pd and the
column keep every node of the lit quadrant above VSS, so no junction is forward biased and no
switch conducts out of turn. The over-range bench holds this at every corner:

@overrange_table@

## Channel model

model/warpquad.py models the channel by its equations: the conversion gain at the pin per
femtocoulomb of integrated charge, the nonlinearity over the span, the dark level, the gain
mismatch and the noise. Its parameters come from block runs at the same corner (one quadrant of
the extracted core, cds_clamp and output_buffer), which the model bench makes before it compares
the model with one whole-chain frame on transistors.

@model_table@

## Sequencer

The sequencer (rtl/sequencer.sv) is a frame counter with a registered phase decode and a
two-flip-flop synchroniser on en. Every control leaves a flip-flop, so it reaches the analog
switches without glitches. Its testbench (tb/sequencer_tb.sv) checks every control in every cycle
against its own reading of the frame, with en falling and rising at seeded random phases in
integration and in the read slots, rst_n asserted in the middle of frames, and sync never high
over a frame whose integration was cut. A reset test (tb/sequencer_reset_tb.sv) asserts rst_n
with the clock stopped and en unknown and counts unknown outputs from then on. Both run on the RTL
and on the Yosys netlist of kit cells.

@logic_table@

![Routed sequencer](sequencer_layout.png)

## Layout

![detector_core](detector_core.png)

detector_core (the four quadrants of 64 pnp cells, their reset, gate, follower and floor devices,
and the column sinks) is drawn by layout/detector_core.py. It is @core_area@ and clean in Magic
and KLayout DRC and in netgen LVS in the run named below. Its extraction (capacitance only) is
simulated in every chain bench. The clamps, the buffer and the bias block are not drawn yet and
are simulated from their schematics with estimated wire loads.

## Not simulated

- Substrate diffusion between quadrants at 850 nm. Carriers generated below the n-well diffuse
  sideways, so a real quadrant sees part of its neighbour's light. The kit has no model of it, and
  the benches drive each quadrant with its own current source.
- The pnp's junction-capacitance mismatch. The kit's pnp model carries mismatch on bf and is only,
  so the gain-mismatch figure contains no term for the photodiode capacitance. It is not estimated
  here.
- Supply rejection. No bench injects ripple on VDD. The frame bench steps the supply by 50 mV after
  the dark frame and the reference slot removes that step, but a ripple within a frame is not
  covered.
- Noise in time. The noise figure is an estimate from .noise and the sampled kT/C.
- Layout of the clamps, the buffer and the bias block.

## Source of the figures

@sources@
