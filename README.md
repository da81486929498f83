# warpquad

warpquad is a 2x2 near-infrared quadrant-detector readout for SKY130, hard IP for an 850 nm
optical-link transceiver. It locates the laser spot during lens alignment and monitors optical
power. Each quadrant integrates its photocurrent for 5 us on the n-well to substrate junction of
64 pnp_05v5 cells, a switched-capacitor clamp takes the correlated double sample, and the four
levels leave in fixed order on one analog pin that drives 2 pF. The main figure is the
quadrant-to-quadrant conversion-gain mismatch after double sampling, sigma at most 1% at 1.62 V
over corners and mismatch.

```
                 quadrant q (x4)                                                              shared
 I_ph -> [pd: 64 pnp cells] -> [lvt follower] -> col_q -> [Cc] -> X_q -[sample]- H_q -[read_q]-+-> bus -> [buffer] -> out (2 pF)
          [reset pfet to VDD]   [gate pfet in drain]  [cascoded sink]  |                [Ch]    |
          [pd floor]            [column floor]                 [clamp]- vcr_q -[15k]-[feed gate]- vclamp   [pre]- vclamp
 ibias (5 uA) -> [bias: sink and buffer bias, 0.37 VDD divider, vclamp OTA, floor bias switched by clamp]
 clk, rst_n, en -> [sequencer] -> rstb, gateb, clamp, sample, pre, read[4:1], sync
```

The pixel is the three-transistor structure with a reverse-biased bipolar junction as
photodiode. A pfet_01v8 resets pd to the full supply, so no threshold is lost at 1.62 V, and an
nfet_01v8_lvt follower saves gate-source drop against a standard device. The pixel's gate is a
pfet in the follower's drain, so it costs no column headroom. Each quadrant keeps its own
reference capacitor Cr behind a poly resistor, so the charge drawn through one clamp changes
only that quadrant's gain and never another quadrant's reference.

Every quadrant has a photodiode floor and a column floor, two nfet_01v8_lvt devices on one bias
(vfloor) that are off over the linear swing. Under light far past full scale they keep pd, the
column, X and H above VSS, so no junction is forward biased and no switch conducts out of turn.
While the clamp is on, vfloor sits at 0.93 VDD and holds the column within about 0.1 V of its
reset level, so a bright quadrant cannot eclipse its own reference before t_R. The feed from
vclamp to each Cr is opened from release to t_R, so the charge that a bright column draws through
its clamp stays in its own quadrant.

## Frame

One frame is 174 cycles of a 20 MHz clock (8.7 us). The signals of frame n are read out in the
first 30 cycles of frame n+1. The cycle numbers live in rtl/sequencer.sv and, for the benches, in
benches/frame.inc, and a test holds the two equal.

| Cycle | Event |
|---|---|
| 0 | rstb low (pixel reset), sample off since t_S, so Ch still holds frame n |
| 0 to 5 | reference slot, pre on, so the pin shows the precharge level, vclamp as held at t_S, through the buffer |
| 6 to 29 | read slots Q1 to Q4, each two cycles of pre and four of read_q; sync marks the Q1 slot of a valid frame |
| 6 | clamp on: X returns to its reference while the pixels are in reset |
| 30 | sample on: Ch returns to the reference after its slot has been read |
| 70 | rstb high, integration starts |
| 72 | clamp off, reference sampled (t_R) |
| 172 | sample off, signal held on Ch (t_S) |

The signal of a quadrant is the reference slot minus its own slot, so the zero level never has to
come from a dark frame. Every slot's bus is precharged from one level, vpre, which the bias block
holds on 20 pF from t_S until sample closes at cycle 30 and which follows vclamp at every other
time. Light on pixels in reset can move vclamp during the read-out through the re-closed clamps,
but not the level that the slots of the frame being read are read against. After reset or a rising
en the sequencer runs a primed interval of 80 cycles (4 us) with the pixels in reset, the columns
on and clamp and sample closed, and sync stays low in the frame after it. ibias must be present
before en rises, or before rst_n is released with en high: a frame started before the bias current
arrives can read wrong although sync marks it valid. While en is low, pre holds the pin at vclamp.
The spot position is x = (S1+S4-S2-S3)/S and y = (S1+S2-S3-S4)/S, with S the sum of the four
signals, and S is the power monitor. Q1 is upper right, Q2 upper left, Q3 lower left, Q4 lower
right.

Full scale is 46 nA a quadrant, 230 fC in 5 us. On the extracted array it spans 419.5 mV at
ss_hot and 433.7 mV at ss_cold, against the 400 mV linear swing (row full_scale_span), and
433.1 mV at tt (transfer bench, CI run at 22f67b1). The pixel model sets it at 430 mV on the drawn
array at ss_hot. Magic counts the pnp's n-well junction twice, so the IP's own span is larger: the
model gives 2053 uV/fC at ss_hot without the duplicated capacitances, 472 mV at full scale, and
the schematic chain spans 507.2 mV there with 1.26% deviation, inside its 543.5 mV swing (transfer
bench on the schematic, `signoff sim` at 22f67b1).

The signal carries a small dark level, the reference slot minus the quadrant slot with no light,
which the frame bench prints at every corner (dark_level_mv); its figures are in the results
below. A user removes it by taking one frame with the laser off and subtracting its four signals from
every later frame. Without that, the frame bench's dim spot reads its position 5.2% off at tt,
which fails both position-error rows there, and 5.0 to 6.7% off at the other corners, at the 5%
bound at ss_cold and past it at the hot corners (its slot levels in the CI run at 22f67b1, read
without the dark frame).

A quadrant lit past full scale reads at least its full-scale signal, up to 1000 times full scale.
Where its light changes at cycle 10 of a frame, as the over-range bench applies it, it leaves the
other three within 0.5% in that frame and the next, and the bench holds this at every corner (rows
overrange_reading, overrange_crosstalk, overrange_recovery, overrange_floor). Light far past full
scale that starts or ends later in the reset phase, before release, moves the other quadrants by
more than 0.5% in that frame or the next, and a flash on every quadrant that ends before release
shifts the next frame of all four by far more. The lit column's step while the clamps are closed
pushes charge into vclamp, which every quadrant's reference follows until release.
The same bench starts a flash of 1000 times full scale on all four quadrants inside a read-out,
after the reference slot, and compares the frame being read with the same frame without it (row
overrange_readout_flash, at most 0.1%). Every slot is precharged from a level held for the whole
read-out, and the drawn clamp keeps the moving nodes off the hold node and the bus, so the frame
being read moves by at most 0.031% at the five corners (CI run at 22f67b1).

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| ibias | input | 5 uA from the bench into the bias block |
| clk, rst_n, en | input | sequencer clock (20 MHz), asynchronous reset, enable |
| pd1 to pd4 | analog | quadrant photodiodes (photocurrent to VSS) |
| out | analog output | quadrant levels in read order, into 2 pF |
| sync | output | high in the Q1 slot of a valid frame |

## Results

Every figure below comes from the `signoff run` of the whole CI run (`.ci/run` on a clean
clone with an empty HOME, 2026-12-25, at commit 22f67b1). All five configurations ended SIGNOFF
PASS, and signoff/pending is empty. Every analog block (detector_core, the four clamps, the buffer
and the bias block) is simulated from its extracted layout (capacitance only) in every chain
bench, and the kit-cell drivers from their schematics. The wire loads between the blocks are
estimates in blocks/warpquad.spice. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C),
ss_hot (1.62 V, 85 C), ff_hot (1.98 V, 85 C) and fs_hot (1.62 V, 85 C, the kit's fs, which makes
the pfet fast and the nfet slow), with high resistors and capacitors at the slow and skewed
corners and low ones at the fast corner. doc/datasheet.md gives the same run's figures with their
minimum, typical and maximum.

Magic's extraction counts two capacitances twice. The n-well area capacitance under each pnp cell
(about 0.8 fF a cell, already in the pnp model's junction) loads pd and lowers the extracted
conversion gain by about 13%. The met4-over-met3 overlap across every MIM unit (about 44 fF a
unit, already in the cap_mim_m3_1 device) raises Cc and Ch alike, so it raises the read share and
the gain by about 0.5%. At tt the extracted chain gives 1880 uV/fC, and the model gives 2143 uV/fC
with both terms removed, 2149 uV/fC without the n-well term alone and 1871 uV/fC without the MIM
overlap alone (model bench, same run).

| Row (limit) | tt | ss_cold | ss_hot | ff_hot | fs_hot |
|---|---|---|---|---|---|
| Spot position error, one frame, one dark frame subtracted, spots of the frame bench (2% at tt, 5% at every corner) | 1.49% | 2.26% | 1.57% | 1.24% | 0.88% |
| Linear output swing, 3% point (at least 400 mV at 1.62 V, slow; stretch 500 mV) | 577.7 mV (unjudged) | 545.8 mV | 514.7 mV | 627.2 mV (unjudged) | 514.2 mV (unjudged) |
| Signal at full scale, worst quadrant, dark frame subtracted (at least 400 mV at 1.62 V, slow) | 433.1 mV (unjudged) | 433.7 mV | 419.5 mV | 435.2 mV (unjudged) | 418.7 mV (unjudged) |
| Deviation from the best straight line, dark to full scale (at most 3% of span) | 0.52% | 0.59% | 0.59% | 0.50% | 0.56% |
| Quadrant offset, sigma of 40 samples at 1.62 V (at most 3 mV) | 0.094 mV | 0.071 mV | | | |
| Conversion-gain mismatch, sigma of 40 samples at 1.62 V (at most 1%) | 0.0077% | 0.0072% | | | |
| Buffer settling to 0.4 mV, rising / falling, level held 1.2 us (at most 200 ns) | 115.4 / 90.4 ns | 93.5 / 106.3 ns | 103.8 / 108.2 ns | 118.1 / 109.9 ns | 104.8 / 110.1 ns |
| Dark read noise at the output, estimate from .noise and sampled kT/C (at most 500 uV) | 419.3 uV | 387.2 uV | 445.4 uV | 464.7 uV | 452.7 uV |
| Photon shot noise at full scale / total at full scale (printed, unjudged) | 415.0 / 590.0 uV | 416.1 / 568.3 uV | 402.5 / 600.3 uV | 417.7 / 624.9 uV | 403.2 / 606.2 uV |
| Power at 1.8 V (at most 0.3 mW): sequencer 0.0151 mW, chain 0.2630 mW | 0.278 mW | | | | |
| Buffer phase margin at 0.15 V / at vclamp (at least 55 degrees) | 66.8 / 66.4 | 72.1 / 72.3 | 69.5 / 68.9 | 62.0 / 60.5 | 70.2 / 69.4 |
| vclamp follower phase margin (at least 55 degrees) | 112.5 | 123.3 | 118.0 | 109.9 | 116.9 |
| Model against transistors on conversion gain (at most 5%) | 0.22% | 0.24% | 0.03% | 0.35% | 0.14% |
| Conversion gain, model / transistors (unjudged) | 1876 / 1880 uV/fC | 1876 / 1880 uV/fC | 1817 / 1818 uV/fC | 1884 / 1891 uV/fC | 1813 / 1811 uV/fC |
| Gain without Magic's duplicated capacitances, model (unjudged) | 2143 uV/fC | 2131 uV/fC | 2053 uV/fC | 2157 uV/fC | 2049 uV/fC |
| Dark-signal shift over 5 us (stretch, at most 2 mV at 85 C) | | | 1.12 mV | 1.32 mV | 1.13 mV |
| Over-range quadrant at 10 to 1000 times full scale, against its full-scale signal (at least 1) | 1.19 | 1.08 | 1.10 | 1.29 | 1.10 |
| Largest change of a steady quadrant while another is over range, that frame and the next (at most 0.5%) | 0.16% | 0.21% | 0.28% | 0.14% | 0.42% |
| Spot position error in the frame after 1000 times full scale (at most 2%) | 0.72% | 0.85% | 0.73% | 0.69% | 0.58% |
| Lowest pd, column, X or H node of the over-range quadrant (at least 0 mV) | 37.1 mV | 43.0 mV | 42.9 mV | 31.7 mV | 92.2 mV |
| Largest change of a quadrant when a flash of 1000 times full scale starts inside its read-out (at most 0.1%) | 0.025% | 0.020% | 0.019% | 0.023% | 0.031% |
| Dark level, reference minus quadrant slot with no light (printed, unjudged) | 4.89 mV | 3.73 mV | 6.96 mV | 6.33 mV | 7.83 mV |
| Pin with en low against the reference slot (printed, unjudged) | 1.93 mV | 0.89 mV | 2.74 mV | 2.41 mV | 2.81 mV |

The position-error rows subtract one dark frame from the frame bench's spots: Q1 to Q4 at 0.8, 0.6,
0.2 and 0.4 of full scale, and 0.2 of that read after a frame at full scale, with the supply 50 mV
away from the dark frame's. The settle bench hangs the four clamps on the bus, as the chip has,
holds each level for 1.2 us and judges the last exit from the 0.4 mV band over the whole hold
(post/settle.py). The noise bench measures the clamp and bus capacitances that its estimate uses
with a fixture of clamp and buffer cells. The noise row is the dark read noise, and the total at
full scale with the photon shot noise is printed beside it, unjudged. The loop bench takes the
buffer's loop gain from the closed follower cell as H/(1-H). At 0.15 V the pair's common-mode gain
enters H, so there the figure is an approximation.

Each drawn block is also signed off alone, on its extraction, in the same CI run:

| Block (configuration) | Area | Row (limit) | Figure | Planted fault |
|---|---|---|---|---|
| detector_core | 8,015 um2 | quadrant gain mismatch at the columns, sigma of 40 at 1.62 V (at most 1%) | 0.025% tt, 0.018% ss_cold | column rails mirrored, caught by lvs |
| cds_clamp | 25,876 um2 | gain mismatch through four clamps on the bus, sigma of 40 at 1.62 V (at most 1%) | 0.0143% tt, 0.0088% ss_cold | hold capacitor's bottom plate on the column, caught by lvs |
| output_buffer | 4,538 um2 | phase margin at 0.15 V / at vclamp (at least 55 degrees) | 66.8 / 66.4 tt, 72.1 / 72.3 ss_cold, 69.5 / 68.9 ss_hot, 62.0 / 60.5 ff_hot, 70.2 / 69.4 fs_hot | Miller capacitor on VSS, caught by buffer_phase_margin |
| | | dc loop gain at 0.15 V / at vclamp (at least 60 dB) | 91.9 / 105.3 tt, 99.7 / 89.2 ss_cold, 89.2 / 114.1 ss_hot, 68.9 / 87.8 ff_hot, 64.8 / 80.2 fs_hot | |
| | | follower error span from 0.15 V to vclamp (at most 1 mV) | 0.003 tt, 0.011 ss_cold, 0.003 ss_hot, 0.020 ff_hot, 0.031 fs_hot mV | |
| bias | 34,423 um2 | vclamp follower phase margin (at least 55 degrees) | 112.1 tt, 123.0 ss_cold, 117.7 ss_hot, 109.5 ff_hot, 116.8 fs_hot | none |

The buffer's first stage is folded: a pfet_01v8_lvt pair drains into nfet sinks that the cascode
bias holds at 0.09 to 0.13 V, so the pair keeps its room at the bottom of the range at every
corner. The follower bench prints the pair's and the tail's source-drain voltages at both ends
of the range: at 0.15 V the pair keeps 241 mV at fs_hot, and at vclamp the tail keeps 382 mV at
ss_cold (same run), and 329 mV at sf, 1.62 V, -20 C in the crossings.

The model bench also prints the model's deviation from the line (0.54% at tt, against 0.53% on
transistors), its dark level (5.15 mV against 4.90 mV), its noise from sampled kT/C and shot noise
(60 uV dark, 365 uV at full scale, an estimate) and its gain-mismatch sigma from the modelled
sources (0.0054% at tt, against 0.0077% in the mismatch bench). Its clamp bench hangs the three
other clamps on the bus, as the top does.

The sequencer's rows are judged at no corner of the channel:

| Row (limit) | Figure |
|---|---|
| Testbench on the RTL and the kit-cell netlist, failed checks (0) | 0 of 19,180 checks on each |
| Reset test, unknown outputs (0) | 0 |
| Stock OpenROAD flow on sky130hd, routing and antenna violations (0) | 0 |
| Worst setup or hold slack, slow corner (ss, 100 C, 1.60 V), 5% derate (at least 0) | 0.780 ns (hold) |
| Worst setup or hold slack, fast corner (ff, -40 C, 1.95 V), 5% derate (at least 0) | 0.196 ns (hold) |

Every planted fault was caught in the same run:

| Fault | Caught by |
|---|---|
| the Miller capacitor wired to VSS (tests/faults/miller_to_ground.patch) | phase_margin in warpquad, buffer_phase_margin in output_buffer |
| each quadrant's column rail picked by the wrong mirror in the layout script (tests/faults/column_rail_mirror.patch) | lvs in detector_core |
| the bus wire load written ten times too large at the top level (tests/faults/bus_load_tenfold.patch) | model_gain |
| sync decoded from the present count, one cycle late (tests/faults/sync_one_cycle_late.patch) | logic_bench |
| the hold capacitor's bottom plate on the column (tests/faults/hold_plate_on_column.patch) | lvs in cds_clamp |

The mismatch samples run at tt and ss_cold only, as the specification asks. The crossings of the
operating range are in doc/crossings.rst, from `make crossings` (outside CI), where every row
holds at every crossing, the buffer's dc loop gain and follower error span included.

## Building and testing

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang,
OpenROAD with OpenROAD-flow-scripts at `$FLOW_HOME`, Magic, netgen, KLayout, Python 3 with NumPy,
pytest, gdstk and matplotlib (requirements.txt), the sky130A PDK under `$PDK_ROOT`, and `signoff`,
the sign-off tool that judges every row of the specification and runs DRC, LVS and extraction of
the drawn blocks with Magic, netgen and KLayout. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure is on the list in signoff/pending. `make` installs the
Python packages when they are missing, and stops with one line naming a missing tool or kit.

| Command | What it does |
|---|---|
| `make` | builds the sequencer for d_cosim and the kit-cell netlist, draws the four analog blocks, then runs one frame at tt and prints the raw pin levels: the reference and the four quadrant slots and signals, the spot position and the power sum |
| `make test` | runs the pytest tests, draws the blocks, then `signoff run` whole on signoff/detector_core.toml, cds_clamp.toml, output_buffer.toml, bias.toml and warpquad.toml |
| `make layout` | draws detector_core, cds_clamp, output_buffer and bias into build/layout/NAME.gds and their pictures doc/NAME.png (`make layout-NAME` draws one) |
| `make flow` | runs the sequencer through the stock OpenROAD flow into build/orfs/, prints its violations and slack, and copies the flow's picture to doc/sequencer_layout.png |
| `make datasheet` | runs the transfer bench at every corner and the settle, loop and noise benches at tt with `signoff sim`, and draws the datasheet's curves into doc/figures/ |
| `make crossings` | runs the block benches, one frame and the over-range bench at the crossings of the specification's ranges, outside CI, and writes doc/crossings.rst |
| `make gmid` | regenerates the gm/ID tables in design/gmid/ from ngspice sweeps |
| `.ci/run` | installs what CI needs, builds from source, runs `make test` and prints signoff/pending |

With every analog block extracted, one whole-chain frame (8.7 us) costs about 13 CPU seconds at
ss_cold: the frame bench's 67.7 us took 101.7 s of ngspice's own time there in the CI run at
22f67b1, beside the rest of that run on the same 8 cores. That run (`.ci/run` on a clean clone with
an empty HOME, 8 cores, 2026-12-25) took 27.5 minutes (1650 s), of which the whole-chain
configuration's spec check took 1160 s. A second run at 03e4e8c, whose changes from 22f67b1 are
documents, tests and one row's about line, gave the same values in every configuration but took
37.6 minutes (2254 s), its whole-chain spec check 1599 s, on the same machine with no other job of
ours running. Earlier runs took 25.4 minutes at 214dbd9 and 30.3 minutes at b8cf92b, so the time of
a run varies by up to a half. The clamp's 80 mismatch runs on its extraction take about four
minutes. The power bench's kit-cell sequencer deck, which runs at transistor level, is the longest
single run (793 s in the run at 22f67b1). The OpenROAD flow takes about 90 s on two cores.

## Layout of the project

| Folder | Contents |
|---|---|
| blocks/ | one SPICE subcircuit a file: pixel_array, column_sinks, detector_core, cds_clamp, output_buffer, bias and the analog top warpquad |
| layout/ | one gdstk script a drawn block (detector_core, cds_clamp, output_buffer, bias), the kit's layers and via stacks that they share (kit.py), and the script that renders their pictures |
| rtl/ | the sequencer and its d_cosim wrapper |
| tb/ | the sequencer's self-checking testbench and reset test (Icarus) |
| flow/ | synthesis of the sequencer to sky130_fd_sc_hd and the netlist conversion for ngspice, and its stock OpenROAD flow (openroad.sh, config.mk, constraint.sdc) |
| benches/ | ngspice testbenches, the frame timing (frame.inc) and the shared sources, sequencer and control drivers |
| post/ | measurement scripts that turn bench output into figures, and the sequencer and flow command benches |
| model/ | the pixel's analytic DC and noise model, the channel model and its command bench |
| design/gmid/ | the gm/ID sweep and the tables it wrote |
| signoff/ | the locked limits, the five sign-off configurations (one a drawn block, and warpquad for the whole chain) and the pending list |
| crossings/ | the crossings configuration, kept outside signoff/ so that CI does not run it, and its report script |
| doc/ | datasheet, design review, design notes, the crossings report, the layout pictures, and the curves in doc/figures/ with their generator doc/plots.py |
| tests/ | pytest tests of the post scripts, the models, the frame timing and the doc generators; tests/faults/ holds the planted faults and tests/cases/ the flow report excerpts |
