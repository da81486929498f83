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
but not the level that the slots are read against. After reset or a rising en the sequencer runs a primed interval of 80 cycles
(4 us) with the pixels in reset, the columns on and clamp and sample closed, and sync stays low
in the frame after it. While en is low, pre holds the pin at vclamp. The spot position is
x = (S1+S4-S2-S3)/S and y = (S1+S2-S3-S4)/S, with S the sum of the four signals, and S is the
power monitor. Q1 is upper right, Q2 upper left, Q3 lower left, Q4 lower right.

The signal carries a small dark level, the reference slot minus the quadrant slot with no light,
which the frame bench prints at every corner (dark_level_mv); its figures are in the results
below. A user removes it by taking one frame with the laser off and subtracting its four signals from
every later frame; without that, a dim spot reads its position and power slightly off.

A quadrant lit past full scale reads at least its full-scale signal, up to 1000 times full scale,
and leaves the other three within 0.5% in that frame and the next. The over-range bench holds this
at every corner (rows overrange_reading, overrange_crosstalk, overrange_recovery, overrange_floor).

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

Every figure below comes from the `signoff run` of the last whole CI run (`.ci/run` on a clean
clone with an empty HOME, 2026-12-24, at commit 0e7f4ba). All five configurations ended SIGNOFF
PASS, and signoff/pending is empty. Every analog block (detector_core, the four clamps, the buffer
and the bias block) is simulated from its extracted layout (capacitance only) in every chain
bench, and the kit-cell drivers from their schematics. The wire loads between the blocks are
estimates in blocks/warpquad.spice. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C),
ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C). doc/datasheet.md gives the same run's figures
with their minimum, typical and maximum, and the curves and sections of the run before the blocks
were drawn (b56525c).

Magic's extraction counts two capacitances twice, so the extracted conversion gain is below the
IP's. The first is the n-well area capacitance under each pnp cell (about 0.8 fF a cell, already
in the pnp model's junction). The second is the met4-over-met3 overlap across every MIM unit, about
44 fF a unit, already in the cap_mim_m3_1 device. At tt the transistors give 1856 uV/fC on the
extraction. The gain without the two terms has not been computed yet. The schematic, which
holds neither term, read about 479 mV at full scale at tt in the runs before the blocks were
drawn.

| Row (limit) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Spot position error, one frame (2% at tt, 5% at every corner) | 1.26% | 1.63% | 1.65% | 1.00% |
| Linear output swing, 3% point (at least 400 mV at 1.62 V, slow; stretch 500 mV) | 578.4 mV (unjudged) | 536.4 mV | 511.8 mV | not crossed by 1.6 of full scale |
| Deviation from the best straight line (at most 3% of span) | 0.44% | 0.49% | 0.45% | 0.38% |
| Quadrant offset, sigma of 40 samples at 1.62 V (at most 3 mV) | 0.084 mV | 0.063 mV | | |
| Conversion-gain mismatch, sigma of 40 samples at 1.62 V (at most 1%) | 0.010% | 0.008% | | |
| Buffer settling to 0.4 mV, rising / falling, level held 1.2 us (at most 200 ns) | 112.2 / 83.7 ns | 108.5 / 94.7 ns | 108.6 / 110.5 ns | 113.7 / 74.3 ns |
| Dark read noise at the output, estimate from .noise and sampled kT/C (at most 500 uV) | 304.8 uV | 272.6 uV | 331.8 uV | 348.0 uV |
| Photon shot noise at full scale / total at full scale (printed, unjudged) | 390.7 / 495.5 uV | 392.2 / 477.6 uV | 379.6 / 504.2 uV | 392.6 / 524.6 uV |
| Power at 1.8 V (at most 0.3 mW): sequencer 0.0151 mW, chain 0.2337 mW | 0.249 mW | | | |
| Buffer phase margin at 0.15 V / at vclamp (at least 55 degrees) | 78.1 / 77.2 | 81.8 / 81.6 | 79.8 / 79.5 | 76.4 / 72.3 |
| vclamp follower phase margin (at least 55 degrees) | 119.1 | 123.8 | 121.0 | 116.0 |
| Model against transistors on conversion gain (at most 5%) | 0.22% | 0.30% | 0.32% | 0.12% |
| Conversion gain, model / transistors (unjudged) | 1860 / 1856 uV/fC | 1863 / 1858 uV/fC | 1810 / 1804 uV/fC | 1869 / 1867 uV/fC |
| Dark-signal shift over 5 us (stretch, at most 2 mV at 85 C) | | | 1.13 mV | 1.32 mV |
| Over-range quadrant at 10 to 1000 times full scale, against its full-scale signal (at least 1) | 1.32 | 1.19 | 1.22 | 1.46 |
| Largest change of a steady quadrant while another is over range, that frame and the next (at most 0.5%) | 0.18% | 0.21% | 0.27% | 0.24% |
| Spot position error in the frame after 1000 times full scale (at most 2%) | 0.61% | 0.67% | 0.63% | 0.56% |
| Lowest pd, column, X or H node of the over-range quadrant (at least 0 mV) | 33.0 mV | 39.4 mV | 39.3 mV | 27.0 mV |
| Dark level, reference minus quadrant slot with no light (printed, unjudged) | 4.74 mV | 4.17 mV | 6.40 mV | 6.12 mV |
| Pin with en low against the reference slot (printed, unjudged) | 1.33 mV | 0.47 mV | 1.87 mV | 1.69 mV |

The settle bench holds each level for 1.2 us and judges the last exit from the 0.4 mV band over
the whole hold (post/settle.py). The noise bench measures the clamp and bus capacitances that its
estimate uses with a fixture of clamp and buffer cells. The noise row is the dark read noise, and
the total at full scale with the photon shot noise is printed beside it, unjudged. The loop bench
takes the buffer's loop gain from the closed follower cell as H/(1-H). At 0.15 V the pair's
common-mode gain enters H, so there the figure is an approximation.

Each drawn block is also signed off alone, on its extraction, in the same CI run:

| Block (configuration) | Area | Row (limit) | Figure | Planted fault |
|---|---|---|---|---|
| detector_core | 8015 um2 | quadrant gain mismatch at the columns, sigma of 40 at 1.62 V (at most 1%) | 0.029% tt, 0.0205% ss_cold | column rails mirrored, caught by lvs |
| cds_clamp | 25,851 um2 | gain mismatch through four clamps on the bus, sigma of 40 at 1.62 V (at most 1%) | 0.0138% tt, 0.0104% ss_cold | hold capacitor's bottom plate on the column, caught by lvs |
| output_buffer | 4,195 um2 | phase margin at 0.15 V / at vclamp (at least 55 degrees) | 78.1 / 77.2 tt, 81.8 / 81.7 ss_cold, 79.8 / 79.5 ss_hot, 76.4 / 72.3 ff_hot | Miller capacitor on VSS, caught by buffer_phase_margin |
| bias | 18,416 um2 | vclamp follower phase margin (at least 55 degrees) | 118.5 tt, 123.2 ss_cold, 120.5 ss_hot, 115.5 ff_hot | none |

The model bench also prints the model's deviation from the line (0.45% at tt, the same as on
transistors), its dark level (4.98 mV against 4.75 mV), its noise from sampled kT/C and shot noise
(60 uV dark, 344 uV at full scale, an estimate) and its gain-mismatch sigma from the modelled
sources (0.0048% at tt, about half of the mismatch bench's figure). Its clamp bench hangs the three
other clamps on the bus, as the top does.

The sequencer's rows are judged at no corner of the channel:

| Row (limit) | Figure |
|---|---|
| Testbench on the RTL and the kit-cell netlist, failed checks (0) | 0 of 19,180 checks on each |
| Reset test, unknown outputs (0) | 0 |
| Stock OpenROAD flow on sky130hd, routing and antenna violations (0) | 0 |
| Worst setup or hold slack, slow corner (ss, 100 C, 1.60 V), 5% derate (at least 0) | 0.780 ns (hold) |
| Worst setup or hold slack, fast corner (ff, -40 C, 1.95 V), 5% derate (at least 0) | 0.196 ns (hold) |

`signoff run signoff/detector_core.toml` in the same CI run: SIGNOFF PASS. DRC (Magic and
KLayout) and LVS are clean on the drawn core (8015 um2), and the quadrant gain mismatch at the
columns of the extracted core, sigma of 40 samples at 1.62 V (row core_gain_mismatch, at most 1%),
is 0.029% at tt and 0.020% at ss_cold. All four planted faults were caught:

| Fault | Caught by |
|---|---|
| the Miller capacitor wired to VSS (tests/faults/miller_to_ground.patch) | phase_margin |
| each quadrant's column rail picked by the wrong mirror in the layout script (tests/faults/column_rail_mirror.patch) | lvs |
| the bus wire load written ten times too large at the top level (tests/faults/bus_load_tenfold.patch) | model_gain |
| sync decoded from the present count, one cycle late (tests/faults/sync_one_cycle_late.patch) | logic_bench |

The mismatch samples run at tt and ss_cold only, as the specification asks. The crossings of the
operating range are in doc/crossings.rst, from `make crossings` (outside CI).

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

With every analog block extracted, one whole-chain frame (8.7 us) costs about 11.5 CPU seconds
at ss_cold: the frame bench's 67.7 us took 89.6 CPU seconds in one `signoff sim` run there, beside
a whole CI run on the same 8 cores (10.7 CPU seconds a frame at tt on an otherwise idle machine).
The last whole CI run (`.ci/run` on a clean clone at 0e7f4ba with an empty HOME,
8 cores, 2026-12-24) took 23.8 minutes (1427 s), against 13.1 minutes before the blocks were
drawn. The clamp's 80 mismatch runs on its extraction take about four minutes of that, and the
chain benches on the extracted blocks the rest of the rise. The power bench, whose kit-cell
sequencer runs at transistor level, is the longest single run (508 s before the blocks were
drawn). The OpenROAD flow takes about 90 s on two cores.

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
