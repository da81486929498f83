# warpquad datasheet

warpquad is a 2x2 near-infrared quadrant-detector readout on SKY130, delivered as hard IP for an
850 nm optical-link transceiver. The laser spot falls on four quadrants of n-well photodiodes.
From their four signals the host finds where the spot lies, for lens alignment, and how much
light arrives, for power monitoring. Every quadrant integrates for 5 us, a switched-capacitor
clamp takes the correlated double sample, and the four levels leave in a fixed order on one analog
pin that drives 2 pF. A frame sequencer on sky130_fd_sc_hd cells runs the frame from a 20 MHz
clock.

The main figure is the conversion-gain mismatch between quadrants after double sampling: its sigma
over 40 mismatch samples at 1.62 V, simulated on the chain with every block extracted, is 0.0077%
at tt and 0.0072% at ss_cold, against a limit of 1% (CI run at commit 22f67b1).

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
| 0 to 5 | reference slot: pre is on, so the pin shows the precharge level (vclamp held at t_S) through the buffer |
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
the columns carry no current, the bias and vclamp stay on, and pre holds the pin at vclamp. ibias
must be present before en rises, or before rst_n is released with en high. A frame started before
the bias current arrives can read wrong although sync marks it valid.

The full-scale photocurrent is 46 nA a quadrant, which integrates 230 fC in 5 us. On the extracted
array it gives 419.5 mV at 1.62 V, slow, 85 C and 433.7 mV at -20 C, against a linear swing of at
least 400 mV (transfer bench, CI run at 22f67b1). Magic's extraction counts the pnp's n-well
junction twice, so the IP's own span at full scale is larger: 472 mV at ss_hot by the model's
gain without the duplicated capacitances, and 507.2 mV with 1.26% deviation on the schematic
chain, inside its 543.5 mV swing (transfer bench on the schematic, `signoff sim` at 22f67b1).

## Pixel

Each quadrant is 64 pnp_05v5 cells in parallel with base and emitter on the photodiode node pd.
The n-well to substrate junction of each cell is the detector, and the photocurrent integrates
on the junction capacitance with the follower gate and the drawn wiring. In the model bench's
sweep of one extracted quadrant at tt (the CI run at commit 22f67b1) that is 364 fF at the reset
level and 375 fF at 1.48 V, and it rises as pd falls, because the junction's reverse bias is lower. A pfet_01v8 resets
pd, an nfet_01v8_lvt follower drives the column, and a pfet_01v8 in the follower's drain gates
the column.

The pfet reset takes pd to the full supply. An nfet reset would stop one threshold below it, at
least 0.65 V at ss_cold (the gm/ID tables give 0.648 V for nfet_01v8 at L = 1 um and no body
bias, more with pd near 1 V). With pd reset to 0.97 V at 1.62 V, the pixel model
(model/pixel.py) puts the column top at 0.39 V at ss_cold, against 0.955 V with the pfet, which
is the knee of the column sink and leaves no swing. The hard reset leaves the pixel no image lag,
because it does not depend on the last frame's level. The shared reference carries a small lag,
though: a frame read after a bright frame reads slightly high in every quadrant, by an offset that
follows the previous frame's total light.

The lvt follower saves gate-source drop. The gm/ID tables give 0.546 V of threshold for
nfet_01v8_lvt against 0.648 V for nfet_01v8 at L = 1 um at ss_cold (0.483 V against 0.589 V at
tt), so the column sits about 0.10 V higher for the same pd. The pixel model's figures at each
corner, for the full-scale current, on the drawn array with Magic's n-well term and, in the last
two columns, without it:

| Corner | Column top | Column at full scale | pd span | Column span | Output span | Column at full scale, without the n-well term | Output span, without the n-well term | Follower gain |
|---|---|---|---|---|---|---|---|---|
| tt | 1.160 V | 0.605 V | 619 mV | 544 mV | 444 mV | 0.522 V | 510 mV | 0.879 |
| ss_cold | 0.955 V | 0.402 V | 621 mV | 541 mV | 442 mV | 0.320 V | 507 mV | 0.872 |
| ss_hot | 1.015 V | 0.477 V | 603 mV | 527 mV | 430 mV | 0.400 V | 491 mV | 0.874 |
| ff_hot | 1.373 V | 0.809 V | 625 mV | 553 mV | 451 mV | 0.724 V | 519 mV | 0.884 |

These come from `python3 -m model.pixel` (the analytic model with the kit's junction parameters
and a follower fitted to the kit's model), not from a circuit simulation. The model sets full
scale at 430 mV of output span at ss_hot on the drawn array. Without the n-well term the column
at full scale at ss_cold reaches 0.32 V, in the sink's knee (0.37 to 0.43 V for 1% of current),
and the schematic chain's deviation there is 0.94% (transfer bench on the schematic).

## Electrical characteristics

Every figure below comes from the CI run at commit 22f67b1 (`.ci/run` on a clean clone with an
empty HOME, 2026-12-25), which ran `signoff run` whole on signoff/warpquad.toml and on the four
configurations of the drawn blocks, and ended SIGNOFF PASS on all five. The tables were printed
by doc/electrical_table.py from that run's values. Minimum and maximum span the corners of each
row (tt 1.8 V 27 C, ss_cold 1.62 V -20 C, ss_hot 1.62 V 85 C, ff_hot 1.98 V 85 C, fs_hot 1.62 V
85 C with the pfet fast and the nfet slow). For the
mismatch rows they span the sigma of 40 samples at each of the two corners. Where a bench prints
two values at a corner (rising and falling edge, output at 0.15 V and at vclamp), both are given.

"Chain, every block extracted" means a whole-chain transistor simulation in which detector_core,
the four clamps, the buffer and the bias block come from their drawn and extracted layouts
(capacitance only), and the kit-cell drivers from their schematics, with the wire loads between
the blocks estimated. The block benches (settle, loop, follower, vref, noise) use the same
extractions. No figure in these tables comes from the model except the model row. The noise row
is the dark read noise. At full scale the photon shot noise adds 402.5 to 417.7 uV, for a total of
568.3 to 624.9 uV (noise bench, printed and not judged).

| Row | Limit | Unit | Minimum | Typical (tt) | Maximum | Corners | Simulated |
|---|---|---|---|---|---|---|---|
| Linear output swing at 1.62 V, slow, -20 C and 85 C (extracted array) | at least 400 | mV | 514.7 |  | 545.8 | ss_cold, ss_hot | chain, every block extracted |
| Deviation from the best straight line of output against integrated charge, share of span | at most 3 | % | 0.4967 | 0.5194 | 0.5929 | tt, ss_cold, ss_hot, ff_hot, fs_hot | chain, every block extracted |
| Quadrant offset after double sampling, before trim, sigma of 40 mismatch runs at 1.62 V, typical and slow cold (extracted array) | at most 3 | mV | 0.07056 | 0.09448 | 0.09448 | tt, ss_cold | chain, every block extracted |
| Quadrant conversion-gain mismatch, sigma of 40 mismatch runs at 1.62 V, typical and slow cold (extracted array) | at most 1 | % | 0.007166 | 0.007744 | 0.007744 | tt, ss_cold | chain, every block extracted |
| Buffer settling to 0.1% of a 400 mV step into 2 pF | at most 200 | ns | 90.39 | 115.4 / 90.39 | 118.1 | tt, ss_cold, ss_hot, ff_hot, fs_hot | extracted clamps, buffer and bias |
| Output noise, estimate from .noise plus sampling kTC | at most 500 | uV | 387.2 | 419.3 | 464.7 | tt, ss_cold, ss_hot, ff_hot, fs_hot | extracted blocks, .noise estimate |
| Power at 1.8 V, typical, 27 C | at most 0.3 | mW | 0.2781 | 0.2781 | 0.2781 | tt | chain, every block extracted, kit-cell sequencer |
| Spot position error of one frame, share of half range, typical corner | at most 2 | % | 1.486 | 1.486 | 1.486 | tt | chain, every block extracted |
| Spot position error of one frame, share of half range | at most 5 | % | 0.8812 | 1.486 | 2.263 | tt, ss_cold, ss_hot, ff_hot, fs_hot | chain, every block extracted |
| Output buffer phase margin into 2 pF over the clamp output range | at least 55 | deg | 60.5 | 66.78 / 66.42 | 72.3 | tt, ss_cold, ss_hot, ff_hot, fs_hot | extracted buffer |
| Clamp reference buffer phase margin into its decoupling | at least 55 | deg | 109.9 | 112.5 | 123.3 | tt, ss_cold, ss_hot, ff_hot, fs_hot | extracted bias with clamp loads |
| Model against transistors on conversion gain | at most 5 | % | 0.0339 | 0.2203 | 0.3474 | tt, ss_cold, ss_hot, ff_hot, fs_hot | model against the chain, every block extracted |
| Sequencer self-checking bench, failed checks | at most 0 |  | 0 | 0 | 0 | none (logic) | RTL and kit-cell netlist in Icarus |
| Sequencer reset test in Icarus, unknown outputs after reset | at most 0 |  | 0 | 0 | 0 | none (logic) | RTL and kit-cell netlist in Icarus |
| Sequencer through the stock flow, routing and antenna violations | at most 0 |  | 0 | 0 | 0 | the flow's slow and fast Liberty | OpenROAD, routed |
| Sequencer worst setup or hold slack at the slow corner with 5% derate | at least 0 | ns | 0.7801 | 0.7801 | 0.7801 | the flow's slow and fast Liberty | OpenROAD, routed |
| Sequencer worst setup or hold slack at the fast corner with 5% derate | at least 0 | ns | 0.1956 | 0.1956 | 0.1956 | the flow's slow and fast Liberty | OpenROAD, routed |
| Dark-signal shift over 5 us at 85 C | at most 2 (stretch) | mV | 1.121 |  | 1.318 | ss_hot, ff_hot, fs_hot | chain, every block extracted |
| Linear output swing at 1.62 V, slow, both temperature ends | at least 500 (stretch) | mV | 514.7 |  | 545.8 | ss_cold, ss_hot | chain, every block extracted |
| Output at the full-scale photocurrent, dark frame subtracted, worst quadrant, at 1.62 V, slow, -20 C and 85 C (extracted array) | at least 400 | mV | 419.5 |  | 433.6 | ss_cold, ss_hot | chain, every block extracted |
| Quadrant lit at 10, 100 and 1000 times full scale against its own full-scale signal | at least 1 |  | 1.08 | 1.193 | 1.292 | tt, ss_cold, ss_hot, ff_hot, fs_hot | chain, every block extracted |
| Largest change of a steady quadrant's signal while another is over range, and in the frame after, with the light changing at cycle 10 of the frame | at most 0.5 | % | 0.1443 | 0.1637 | 0.4213 | tt, ss_cold, ss_hot, ff_hot, fs_hot | chain, every block extracted |
| Spot position error in the frame after 1000 times full scale, share of half range | at most 2 | % | 0.5774 | 0.7178 | 0.8521 | tt, ss_cold, ss_hot, ff_hot, fs_hot | chain, every block extracted |
| Lowest photodiode, column, clamp or hold node of the over-range quadrant | at least 0 | mV | 31.7 | 37.1 | 92.2 | tt, ss_cold, ss_hot, ff_hot, fs_hot | chain, every block extracted |
| Largest change of a quadrant's signal when a flash of 1000 times full scale on every quadrant starts inside its read-out, against the same frame read without it | at most 0.1 | % | 0.0194 | 0.0251 | 0.0312 | tt, ss_cold, ss_hot, ff_hot, fs_hot | chain, every block extracted |

The two rows of spot position error subtract one dark frame from the frame bench's spots: Q1 to Q4
at 0.8, 0.6, 0.2 and 0.4 of full scale, and 0.2 of that read after a frame at full scale, with the
supply 50 mV away from the dark frame's.

Each drawn block has its own configuration, with one row on that block alone:

| Row | Limit | Unit | Minimum | Typical (tt) | Maximum | Corners | Simulated |
|---|---|---|---|---|---|---|---|
| Quadrant conversion-gain mismatch at the columns of the drawn core, sigma of 40 mismatch runs at 1.62 V (extracted array) | at most 1 | % | 0.01842 | 0.02509 | 0.02509 | tt, ss_cold | extracted core with bias and clamp loads |

| Row | Limit | Unit | Minimum | Typical (tt) | Maximum | Corners | Simulated |
|---|---|---|---|---|---|---|---|
| Quadrant conversion-gain mismatch through four drawn clamps alone, read on the bus, sigma of 40 mismatch runs at 1.62 V (extracted clamp) | at most 1 | % | 0.008784 | 0.01427 | 0.01427 | tt, ss_cold | four extracted clamps with buffer and bias loads |

| Row | Limit | Unit | Minimum | Typical (tt) | Maximum | Corners | Simulated |
|---|---|---|---|---|---|---|---|
| Phase margin of the drawn buffer as a unity follower into 2 pF, over the clamp output range (extracted buffer) | at least 55 | deg | 60.5 | 66.78 / 66.41 | 72.3 | tt, ss_cold, ss_hot, ff_hot, fs_hot | extracted buffer |
| DC loop gain of the buffer as a unity follower into 2 pF, at 0.15 V and at vclamp (extracted buffer) | at least 60 | dB | 64.75 | 91.94 / 105.3 | 114.1 | tt, ss_cold, ss_hot, ff_hot, fs_hot | extracted buffer |
| Largest minus smallest follower error (out minus in) from 0.15 V to vclamp, dc into 2 pF (extracted buffer) | at most 1 | mV | 0.003 | 0.003 | 0.031 | tt, ss_cold, ss_hot, ff_hot, fs_hot | extracted buffer |

| Row | Limit | Unit | Minimum | Typical (tt) | Maximum | Corners | Simulated |
|---|---|---|---|---|---|---|---|
| Phase margin of the drawn bias block's vclamp follower into its decoupling (extracted bias) | at least 55 | deg | 109.5 | 112.1 | 123 | tt, ss_cold, ss_hot, ff_hot, fs_hot | extracted bias with clamp loads |

Figures judged by no row, from the same run:

| Figure | tt | ss_cold | ss_hot | ff_hot | fs_hot |
|---|---|---|---|---|---|
| Linear swing, 3% point (transfer bench) | 577.7 mV | 545.8 mV | 514.7 mV | 627.2 mV | 514.2 mV |
| Signal at full scale, worst quadrant, dark frame subtracted (transfer bench) | 433.1 mV | 433.7 mV | 419.5 mV | 435.2 mV | 418.7 mV |
| Buffer unity-gain frequency at 0.15 V / at vclamp (loop bench) | 9.2 / 9.4 MHz | 9.5 / 9.6 MHz | 7.7 / 8.1 MHz | 8.7 / 9.2 MHz | 7.3 / 7.8 MHz |
| Buffer pair source-drain voltage at 0.15 V, tail at vclamp (follower bench) | 503 / 671 mV | 677 / 382 mV | 468 / 567 mV | 313 / 975 mV | 241 / 754 mV |
| Dark level, reference minus quadrant slot (frame bench) | 4.89 mV | 3.73 mV | 6.96 mV | 6.33 mV | 7.83 mV |
| Pin with en low against the reference slot (frame bench) | 1.93 mV | 0.89 mV | 2.74 mV | 2.41 mV | 2.81 mV |

In the same run the power at tt splits into 0.0151 mW for the kit-cell sequencer and 0.2630 mW
for the analog chain with its control drivers (power bench). The 40 mismatch samples themselves
span -0.060% to -0.029% of gain mismatch at tt (mean -0.043%) and -0.056% to -0.017% at ss_cold
(mean -0.038%), and -0.19 to +0.18 mV of offset at tt and -0.13 to +0.13 mV at ss_cold (mismatch
bench, per-sample post logs of the same run).

## Curves

The curves are drawn by `make datasheet` (doc/plots.py) from `signoff sim` runs of this project
with every analog block extracted. The PNGs in doc/figures/ were drawn on 2026-12-25 from the
circuits, layouts and benches of the CI run at commit 22f67b1, and the settle run behind them
gave the same 115.4 / 90.4 ns at tt as that CI run.

![Transfer](figures/transfer.png)

The transfer curve of Q1 at every corner, dark frame subtracted, with its deviation from the best
straight line up to full scale (230 fC, grey line). Beyond full scale the column reaches its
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

With no light a quadrant's signal is not zero. Charge from the control edges and the junction
leakage leave a dark level, the reference slot minus the quadrant slot:

| Corner | tt | ss_cold | ss_hot | ff_hot | fs_hot |
|---|---|---|---|---|---|
| Dark level, mean of the four quadrants (frame bench, chain, every block extracted) | 4.89 mV | 3.73 mV | 6.96 mV | 6.33 mV | 7.83 mV |
| Dark level (channel model) | 5.15 mV | 4.09 mV | 7.20 mV | 6.75 mV | 7.04 mV |

Both rows come from the CI run at commit 22f67b1. Most of it is charge, not leakage. When the clamp
opens at t_R the floor bias steps down and couples about -1.9 fC onto pd at tt, after X has started
to follow the column, so it reads as signal. The hot corners add the junction leakage (about 1 mV
over 5 us) and the column floor's lift while the clamp is on.

A user removes it by taking one frame with the laser off and subtracting its four signals from
every later frame. Without that step the dark level is a larger share of a small signal: the frame
bench's dim spot then reads its position 5.2% off at tt, which fails both position-error rows
there, and 5.0 to 6.7% off at the other corners, at the 5% bound at ss_cold and past it at the hot
corners (its slot levels in the CI run at 22f67b1, read without the dark frame).

## Light past full scale

A quadrant lit past full scale reads at least its full-scale signal, up to 1000 times full scale.
Where its light changes at cycle 10 of a frame, as the over-range bench applies it, the other three
quadrants stay within 0.5% in that frame and the next. Floors on pd and the column keep every node
of the lit quadrant above VSS, so no junction is forward biased and no switch conducts out of
turn. The over-range bench holds this at every corner:

| Row (limit) | tt | ss_cold | ss_hot | ff_hot | fs_hot |
|---|---|---|---|---|---|
| Over-range reading against full scale (at least 1) | 1.19 | 1.08 | 1.10 | 1.29 | 1.10 |
| Largest change of a steady quadrant, that frame and the next (at most 0.5%) | 0.16% | 0.21% | 0.28% | 0.14% | 0.42% |
| Position error in the frame after 1000 times full scale (at most 2%) | 0.72% | 0.85% | 0.73% | 0.69% | 0.58% |
| Lowest pd, column, X or H node of the lit quadrant (at least 0 mV) | 37.1 mV | 43.0 mV | 42.9 mV | 31.7 mV | 92.2 mV |
| Largest change of a quadrant when a flash of 1000 times full scale starts inside its read-out (at most 0.1%) | 0.025% | 0.020% | 0.019% | 0.023% | 0.031% |

These are the over-range bench's figures in the CI run at commit 22f67b1, on the chain with every
block extracted.

Light far past full scale that starts or ends later in the reset phase, before release, moves the
other quadrants by more than 0.5% in that frame or the next, and a flash on every quadrant that
ends before release shifts the next frame of all four by far more. While the clamps are closed,
the lit column's step pushes charge through its clamp and feed into vclamp, which every quadrant's
reference follows until release. Light during a read-out cannot move the level that the slots of
the frame being read are read against.

## Channel model

model/warpquad.py models the channel by its equations: the conversion gain at the pin per
femtocoulomb of integrated charge, the nonlinearity over the span, the dark level, the gain
mismatch and the noise. Its parameters come from block runs at the same corner (one quadrant of
the extracted core, cds_clamp and output_buffer), which the model bench makes before it compares
the model with one whole-chain frame on transistors.

| Figure | tt | ss_cold | ss_hot | ff_hot | fs_hot |
|---|---|---|---|---|---|
| Conversion gain, model | 1875.8 uV/fC | 1875.8 uV/fC | 1817.0 uV/fC | 1883.9 uV/fC | 1813.3 uV/fC |
| Conversion gain, transistors | 1879.9 uV/fC | 1880.4 uV/fC | 1817.6 uV/fC | 1890.5 uV/fC | 1810.8 uV/fC |
| Model against transistors (row model_gain, at most 5%) | 0.22% | 0.24% | 0.03% | 0.35% | 0.14% |
| Conversion gain without Magic's duplicated capacitances, model | 2142.9 uV/fC | 2130.8 uV/fC | 2053.0 uV/fC | 2156.7 uV/fC | 2048.6 uV/fC |
| Deviation from the line over 0 to 1.0 of full scale, model / transistors | 0.54% / 0.53% | 0.62% / 0.63% | 0.68% / 0.64% | 0.51% / 0.50% | 0.68% / 0.59% |
| Dark level, model / transistors | 5.15 / 4.90 mV | 4.09 / 3.74 mV | 7.20 / 6.96 mV | 6.75 / 6.33 mV | 7.04 / 7.83 mV |
| Noise, model, dark / full scale | 60 / 365 uV | 53 / 364 uV | 64 / 355 uV | 70 / 368 uV | 64 / 354 uV |
| Noise, transistors (noise bench, .noise and sampled kT/C, dark) | 419 uV | 387 uV | 445 uV | 465 uV | 453 uV |
| Gain mismatch sigma, model (modelled sources) | 0.0054% | 0.0083% | 0.0096% | 0.0044% | 0.0096% |
| Gain mismatch sigma, transistors (mismatch bench, 40 samples) | 0.0077% | 0.0072% | | | |

All come from the CI run at commit 22f67b1. The model bench prints the model's figures and the
transistor gain, deviation and dark level (largest quadrant) of its own whole-chain run (a dark
frame and a frame with Q1 to Q4 at 0.25, 0.5, 0.75 and 1.0 of full scale), with every block
extracted, at the same corner. Only the gain row is judged. The noise and mismatch rows of the transistors come
from the noise and mismatch benches of the same run.

- The model's noise is the sampled kT/C of the clamp, hold and bus capacitances that the clamp
  bench gives, with the photon and dark-current shot noise. It is an estimate and leaves the
  follower, sink, buffer and vclamp noise to the noise bench, which is why its dark figure is far
  below the noise bench's. At full scale the photon shot noise dominates.
- The model's gain mismatch takes the kit's threshold mismatch of the follower and the area
  mismatch of the Cc and Ch capacitors (0.47% over the square root of the area in um2). The kit's
  MOS models carry no current-factor mismatch. Not estimated: the pnp's junction capacitance (the
  kit gives it no mismatch), the follower's gate capacitance, the drawn pd wiring and the sink's
  threshold, for which no matching coefficient is cited. The modelled sources give 0.0054% at tt
  against the transistors' 0.0077%, and 0.0083% at ss_cold against 0.0072%, and the difference is
  not assigned.

## Sequencer

The sequencer (rtl/sequencer.sv) is a frame counter with a registered phase decode and a
two-flip-flop synchroniser on en. Every control leaves a flip-flop, so it reaches the analog
switches without glitches. Its testbench (tb/sequencer_tb.sv) checks every control in every cycle
against its own reading of the frame, with en falling and rising at seeded random phases in
integration and in the read slots, rst_n asserted in the middle of frames, and sync never high
over a frame whose integration was cut. A reset test (tb/sequencer_reset_tb.sv) asserts rst_n
with the clock stopped and en unknown and counts unknown outputs from then on. Both run on the RTL
and on the Yosys netlist of kit cells.

| Row (limit) | Figure | Source |
|---|---|---|
| Testbench, failed checks (0) | 0 of 19,180 checks on the RTL and 0 of 19,180 on the netlist | sequencer bench, Icarus |
| Reset test, unknown outputs (0) | 0 on the RTL and 0 on the netlist | sequencer bench, Icarus |
| Routing and antenna violations (0) | 0 | flow bench, OpenROAD-flow-scripts on sky130hd |
| Worst slack at the slow corner, ss 100 C 1.60 V, 5% derate (at least 0) | 0.780 ns (hold), setup 9.09 ns | flow bench |
| Worst slack at the fast corner, ff -40 C 1.95 V, 5% derate (at least 0) | 0.196 ns (hold), setup 9.64 ns | flow bench |

All come from the CI run at commit 22f67b1. The flow reads the RTL, floorplans 1,793 um2 of cells
at 32% utilisation, places them, builds the clock tree, routes (2,058 um2 at 36% in the end), and
repairs hold to a 0.2 ns margin, so the fast
corner's worst hold slack sits near that margin. The clock is 20 MHz (50 ns) with 10 ns input and
output delays. rst_n and en are asynchronous, so each has a 20 ns bound and no hold check, for the
reasons written in flow/constraint.sdc.

![Routed sequencer](sequencer_layout.png)

## Layout

Every analog block is drawn by one gdstk script in layout/, and each is clean in Magic and KLayout
DRC and in netgen LVS in the CI run at commit 22f67b1. Their extractions (capacitance only) are
simulated in every chain bench.

| Block | Script | Size | Area |
|---|---|---|---|
| detector_core | layout/detector_core.py | 106.1 um x 75.6 um | 8015 um2 |
| cds_clamp (placed four times) | layout/cds_clamp.py | 121.5 um x 213.0 um | 25,876 um2 |
| output_buffer | layout/output_buffer.py | 72.9 um x 62.3 um | 4538 um2 |
| bias | layout/bias.py | 148.2 um x 232.4 um | 34,423 um2 |

![detector_core](detector_core.png)

![cds_clamp](cds_clamp.png)

![output_buffer](output_buffer.png)

![bias](bias.png)

Magic's extraction counts two capacitances that the kit's device models already hold: the n-well
area capacitance under each pnp cell (about 0.8 fF a cell) and the met4-over-met3 overlap across
each MIM unit (about 44 fF a unit). The conversion gain on the extraction (1880 uV/fC at tt) is
therefore below the IP's, which the model gives as 2143 uV/fC without both terms (model bench, CI
run at 22f67b1).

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

## Source of the figures

| Figures | Run | Simulated |
|---|---|---|
| Electrical tables, layout areas, dark level, over range, model, sequencer sections | the CI run at commit 22f67b1, 2026-12-25 | as each table says |
| Full scale on the schematic | `signoff sim` of the transfer bench with `--schematic` at ss_hot and ss_cold, at 22f67b1 | chain, every block from its schematic |
| Pixel headroom table | `python3 -m model.pixel` | analytic pixel model, no circuit simulation |
| Thresholds of nfet_01v8 and nfet_01v8_lvt | gm/ID tables in design/gmid/ (`make gmid`) | ngspice sweeps of single devices |
| Transfer curve | `make datasheet`, transfer bench at every corner, 2026-12-25 | chain, every block extracted |
| Settling, loop gain, noise spectra | `make datasheet`, settle, loop and noise benches at tt, 2026-12-25 | extracted blocks |
| Frame timing | `make datasheet`, sequencer testbench | RTL in Icarus |
| Layout pictures | `make layout` (the four analog blocks), `make flow` (sequencer) | drawn blocks, routed sequencer |
