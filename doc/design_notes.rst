Design notes
============

Each entry is a failure met while building the design, with its cause and the fix. Figures come
from runs at the corner named, made with `signoff sim` on the bench named or with plain ngspice on
cut copies of it, on the schematic unless the entry says otherwise; the last CI run's figures are
in the README.

Sequencer and benches
---------------------

- The sequencer counted on both clock edges in d_cosim. The adc_bridge had two thresholds, and
  between them it hands Icarus an unknown state, so a rising clock reaches Verilog as 0 to x and
  x to 1, which are two posedges. Both thresholds are now 0.5 VDD.
- d_cosim takes the first element of a port list as the most significant bit of the vector.
  With the list in the wrong order, en acted as the clock. The lists in the chain include are
  written most significant bit first.
- One frame cost about 30 CPU seconds at tt with a kit buffer as the clock receiver. Every clock
  edge through the buffer took many Newton iterations. The clock now drives the sequencer from the
  pad (100 ohm source, 1 pF), and a frame cost 15.4 CPU seconds at ss_cold in the CI run of
  that design (the digital clock below has since cut it to 3.8).
- The first whole CI run with a full primed frame (148 cycles) took 33 minutes, because the
  power bench (20 minutes under load) started only after the 80 mismatch samples. The primed
  interval is now 80 cycles (4 us), which still covers the column's rise after en (about 1.2 us
  at 5 uA into 6 pF) and the recovery of Cr and vclamp, and cuts 3.4 us from every chain bench.
- The noise deck first had no AC value on its input source, so .noise aborted. A separate input
  source with ac 1 drives a lone resistor.
- In the power bench the synthesised sequencer at transistor level stepped its counter from 46 to
  59 in the first run frame, so sync came 12 cycles early. A kit clkbuf_4 receiver (as on chip)
  and a 0.2 ns clock edge did not cure it, and a 1 ns step limit made it worse, but reltol=1e-4
  or trtol=1 did. ngspice had taken one step across the clock edge and the flop's next state
  together. The power deck sets trtol=1 (16 minutes instead of 11.5), and it voids its power
  figure unless sync rises at the start of frame 2.
- With the drawn core and the over-range circuits a whole CI run took about 34 minutes. The
  analog clock pad put four breakpoints in every cycle of every chain bench, and ngspice restarts
  its step at each; the chain decks also run at trtol=1, which XSPICE sets for any 'A' device. The
  co-simulated sequencer now takes a digital clock (d_osc, edges where the pad crossed half
  supply), and the mismatch bench at tt takes 10 s instead of 47 s with its pin levels within
  0.1 mV. A long step across a clock edge that the truncation test then rejected left Icarus ahead
  of ngspice ('time reversal in Icarus Shim VPI', at t_R of the 100 times over-range frame at tt);
  a time point 0.5 ns before every edge keeps that step short. trtol=2, trtol=1.5 and looser
  abstol in the kit-cell sequencer deck miscounted again, and gear took longer, so that deck
  keeps trtol=1 and is now the longest run (about 6 minutes alone at tt).
- The sequencer's own testbench found sync high in three more slots of every valid frame
  (cycles 54 to 59, 102 to 107 and 150 to 155). The slot number was cut to three bits, so slots
  9, 17 and 25 decoded as slot 1. It is five bits now. No chain bench reads sync after the first
  read slot, so no analog figure moved, but the sync pin's driver had switched its 2 pF three more
  times a frame.

Pixel and columns
-----------------

- The pd nets of vertically neighbouring quadrants coupled by 0.41 fF in the extraction (0.11 fF
  sideways). A steady quadrant beside an over-range one then moved by 0.37% at tt, against 0.06%
  on the schematic. The first pd rows of the two quadrants faced each other on met1 across the
  seam, 3.3 um apart over the whole row. A met1 ground line over the shared substrate rings of
  both seams, tied to them, now stands between them. The largest pd-to-pd coupling is 0.012 fF,
  each pd gains 0.5 fF to ground, and the crosstalk falls from 0.36 to 0.40% to 0.18 to 0.27%
  over the corners (column bench at tt with `signoff sim`, overrange bench in the CI runs at
  cb07e2b and 0e7f4ba, every block extracted).
- The column top at ss_cold came out at 0.93 V with the lvt follower at W/L 10/1, and full scale
  left the column only 45 mV (ss_cold) and 30 mV (ss_hot) above the sink's 98% current point.
  The follower is now W/L 20/1, which leaves about 60 mV at both ends.
- The dark column drifted 3.4 mV over 5 us at ss_hot. ngspice puts gmin (1e-12 S) across each
  pnp junction, which leaks 2.6 pA a cell against 1.1 pA of real leakage at 85 C. The frame
  bench sets gmin to 1e-15.
- The first model tests passed with a 6% capacitance error, because pytest.approx adds an
  absolute tolerance of 1e-12 that swallows femtofarads. Every comparison now sets its absolute
  tolerance.
- Full scale (41.4 nA, 207 fC) read only 379.8 mV at ss_hot and 392.3 mV at ss_cold on the
  extracted chain, under the 400 mV linear swing that it must fill. It had been set from the
  schematic's ss_hot gain, and the extracted pd carries Magic's n-well term (50.4 fF a quadrant),
  which lowers the gain by about 13%. The swing row did not see it, because it takes its 3% point
  with light up to 1.6 of full scale. The transfer bench now prints the span at full scale (row
  full_scale_span), and the pixel model sets full scale at 430 mV on the drawn array at ss_hot,
  which gives 46 nA (230 fC). It reads 419.5 mV at ss_hot and 433.7 mV at ss_cold, with a deviation
  of at most 0.59% at the five corners (transfer bench at 22f67b1, every block extracted). We did
  not aim at 440 mV, because without the duplicated term the same current already reads 507.2 mV at
  ss_hot, 93% of that run's 543.5 mV swing, with 1.26% deviation (transfer bench on the schematic
  at 22f67b1), and the over-range quadrant already reads only 1.08 of full scale at ss_cold
  (over-range bench). The model's clamp bench stepped the column by up to 0.36 VDD, short of the
  new full scale's hold level, so the model refused three corners. Its steps now reach 0.4 VDD.
- The quadrant capacitance rises from 337 fF to 391 fF as pd falls from 1.0 V to 0.5 V, because
  the column enters the sink's triode region and the follower gate loses its bootstrap. This is
  below the swing, so the model is compared with ngspice from 0.9 V up.

Clamp and bias
--------------

- Minimum-length nfet_01v8_lvt switches had only 0.20 V of overdrive at vclamp at ss_cold. Every
  transmission gate is now at L = 0.35 um, which gives 0.29 to 0.30 V.
- The vbp branch could not carry a cascode because vbp falls to 0.35 V at ss_cold. Its sink is a
  single column-unit device at vbn.
- A lone diode for vcn did not track the corners. A half-width cascode replica on a triode device
  holds the lower sink's drain at 0.17 to 0.21 V.
- The vclamp OTA with an L = 1 um pair crossed at 94 kHz. The pair is now W = 20 um, L = 0.5 um,
  which moves the crossing to 200 to 280 kHz with 125 to 131 degrees of phase margin. Its DC
  loop gain of 21 to 26 dB leaves vclamp 5 to 11 mV above 0.37 VDD, which every quadrant shares.
- A scratch testbench with a free-running precharge of six cycles drifted into the read slots,
  because 148 is not a multiple of six. Benches take every control from the sequencer.

- The first drawing of the bias block split the vbp diode and the buffer tail units into 2 um
  fingers, which moved vbn, vcn and vbp by 10 to 16 mV on the extraction, because the kit's pfet
  changes with width. They are drawn in the schematic's own 4 um units now, and the three levels
  match the schematic at tt.
- In that drawing every poly resistor extracted open, because the met1 stub to its track stopped
  25 nm short of the head's met1. The stub now starts inside the head.
- A rail with a single connection broke the met3 minimum area in both DRC decks. Rails are at
  least 1 um long.
- The floor divider is drawn as 108 units of 6.5 um, the longest unit that puts both taps on a
  unit boundary. Each unit adds the model's head resistance, so the string draws about 2.2 uA
  instead of 2.5 uA, and the taps sit within 1.4 mV of the schematic's at tt (op run on the
  extraction against the schematic).

- The clamp's first drawing ran the bus at 0.6 um pitch beside VDD and the feed node, which put
  23 fF on the bus in each clamp and brought the clamp bench's gain to 0.763. The bus now runs
  1.2 um clear of other tracks at 0.2 um width and carries 16 fF a clamp, and the gain is 0.783.
  Four abutted clamps make a bus about 486 um long, so the top's 15 fF estimate must go once the
  chain simulates the clamps from their extraction.
- Magic's sky130A rules extract met4 over met3 (84 aF/um2) across every MIM unit on top of the
  cap_mim_m3_1 device, about 44 fF a unit: 264 fF more between col and X over Cc's six units,
  and 56 fF on Ch. Both grow by nearly the same ratio, so the gain mismatch hardly moves, but
  the extracted clamp gain (0.783 at tt) is below the schematic's (0.840) partly for this reason.
- pre and read switch on the same clock edge, so while both conduct vclamp drives charge into H
  by an amount set by the read nfet's threshold. On the schematic this makes the clamp bench's
  gain-mismatch sigma 0.090 to 0.100%, seven to ten times the extraction's (0.014 and 0.010%),
  whose read wiring delays the gate by tens of picoseconds. Nothing was changed, because the row
  is met tenfold even on the schematic. Turning pre off before read turns on would remove it.
- KLayout's npc.2 rule failed between the NAND's two gate contacts at 0.6 um pitch. One npc
  shape now covers all gate contacts of a device.
- A flash of 1000 times full scale that starts inside a read-out still moved the frame being read
  by 0.1475% at tt, against at most 0.1%. The drawn clamp coupled vcr to the bus by 2.3 fF and X,
  vclamp and col to the hold node by 4.5, 4.4 and 0.6 fF, so the fall of X, vcr and vclamp under
  the flash reached the held levels. h and the bus now leave their switches downwards into a
  channel of their own below the devices, h crosses the upper channel on met4 over grounded met3,
  and a grounded met4 ring stands around the hold unit and beside h down to the dummies. No
  coupling from col, X, vcr, vclamp or the feed node onto h or the bus is above 0.22 fF. The hold
  wiring falls from 75 to 65 fF and the bus from 16 to 11 fF a clamp, while X gains 6 fF, mostly
  to the ring. The flash figure is now 0.023% at tt, 0.020% at ss_cold and 0.022% at ff_hot
  (over-range bench, extracted blocks), and the clamp bench's gain at tt rises from 0.784 to
  0.801 with the lighter bus.

- The loop and vref benches instanced the subcircuits inside the buffer and the bias block
  (buffer_amp, vref_ota), which a flat extraction does not hold, so neither could run on a drawn
  block. The bias block gives its follower's sense input a port of its own (vsense, tied to vclamp
  in the top), and the vref bench opens the loop there. The loop bench takes the loop gain from
  the closed buffer cell as H/(1-H).
- The noise bench's capacitance fixture first ran its AC analyses before the noise analyses, and
  the noise plots changed names (setplot noise1 found nothing). ngspice also keeps a vector only
  in the plot that made it. The fixture now runs last and hands its figures between analyses as
  shell variables.

Output buffer
-------------

- In the buffer's first drawing the mirror's lvt islands stood 0.5 um apart, which broke lvtn.2
  and nsdm.1. One LVTN and one NSDM shape now cover the whole load group.
- Where two guard rings share a side, their licons fell on different grids (licon.1, licon.2).
  The shared side is drawn once.
- A 0.08 um notch between two met1 shapes of preb failed met1.2 and is filled.
- Each 50 um filter resistor of the buffer is two 25 um bars, which adds one end resistance, about
  1% of 225 kOhm. The degeneration and nulling resistors stay single bars, because halving an
  l = 3 um bar adds about 15% in simulation.
- The loop gain at the top of the range was 61 dB with an lvt mirror (gm/gds about 90). The
  mirror and the drive are nfet_01v8 at 0.5 uA/um (gm/gds 167), giving 67 to 69 dB.
- At out = 0.15 V the pair went into triode at tt and the hot corners. Halving the pair width
  raised its gate-source drop by about 60 mV. ss_cold now holds 50 dB there, but tt, ss_hot and
  ff_hot keep only 35, 33 and 23 dB (open below).
- The drive carried m=8, so its copies shared one mismatch draw. It is eight instances.
- The noise estimate was 499 uV at ff_hot against the 500 uV limit. A per-device .noise summary
  showed the nfet_01v8 mirror load (gm/ID near 20) at about 170 uV a device against 75 uV for
  each pair device, and the vbp branch adding about 90 uV through the eight source units. The pair
  moved to W/L 16/1 (gm/ID 13 to 15 at the same gate-source drop), the load and drive to
  nfet_01v8_lvt with a poly source resistor on each load device, the Miller capacitor to 0.8 pF,
  and a 200 kOhm and 2 pF filter sits on vbp inside the buffer. The estimate is now 280 to
  348 uV.
- With an lvt load and the standard nfet_01v8 drive kept, the two thresholds did not track over
  the corners and the follower error reached 75 mV at 0.15 V at ff_hot. The drive is the same lvt
  device as the load.

- After a full-scale frame the dim spot read 1.5 to 1.8 mV low in every quadrant (tt), and its
  position 1.46% off. At cycle 24 each clamp returns about 50 fC, mostly the charge Cc drew while
  the column fell between release and t_R of the frame before. Each vcr jumped 3 mV and settled
  through 50 kOhm into 17 pF (0.85 us), leaving 1.1 mV at t_R, and the four charges lifted the
  shared vclamp by 2 mV, of which the follower (1/gm near 14 kOhm against 88 pF, 1.3 us) still
  held 1 mV at t_R. A smaller feed alone moved the dim spot's y only from 0.4143 to 0.4055,
  because the common vclamp bump then dominated. The feed is now 15 kOhm and the vclamp follower
  runs at 20 uA with twice the pair width, and the dim spot reads 0.3% off at tt.

Folded first stage
------------------

These come from the loop, follower, settle, noise and over-range benches (`signoff sim` on the
schematic at the corner named, 2026-12-25) and from plain ngspice runs of the buffer alone for the
noise split and the slot-to-slot recovery.

- At fs, 1.62 V, 85 C (in this kit fs makes the pfet fast and the nfet slow) the drawn buffer's
  pair had 83 mV across it at 0.15 V, because its drain sat one load gate-source drop below VDD
  while its source came down with the fast pfet's small drop. The dc loop gain there was 11 dB and
  the settling 251.9 ns. The pair's drop moves by 0.34 V between ss_cold and fs_hot, more than the
  room between the ends of the range, so a larger drop could not help. The pair now drains into
  nfet sinks held at 0.09 to 0.13 V by a cascode bias.
- A plain pfet mirror on the cascodes left its two devices 0.5 V apart in drain voltage. The 4%
  current error turned the common-mode input into about 30 dB of output at fs_hot, which the
  follower showed as lost loop gain. The mirror is cascoded, with a poly resistor biasing its
  cascodes.
- The first folded stage raised the dark noise estimate from 321 to 406 uV at tt. The sinks run
  at gm/ID near 16 with more current than the pair (gm/ID near 12), so they carry more noise
  current, and the sink bias diode's noise reached the output above a few MHz, where the load
  mirror no longer cancels it. With 50 mV of source degeneration on the sinks the estimate fell to
  333 uV, but the folds rose by 60 mV, the pair kept only 196 mV at fs_hot, the dc loop gain at
  0.15 V fell to 55 dB and the settling to 222.7 ns there. The sinks stay undegenerated, and a
  50 kOhm and 1 pF filter on their gates removes most of the diode's noise.
- With 8.5 uA sinks under a 12.6 uA tail, the over-range bench's steady Q2 read 1.9% low at fs_hot
  (crossings up to 2.2%) in the frame where Q1 was 10 times full scale. Q1's slot leaves the bus
  under the range, and when the precharge lifts it the pair's whole tail current goes to one fold,
  which rises into the pair until the other device takes the excess. The first stage then slews
  at about 4.7 V/us, the buffer is still slewing when Q2's read starts, and its pair's gate charge
  lands on Q2's held level. Each sink now carries 13.7 uA, above the whole tail current, so the
  stage slews at about 14 V/us, and the pair is W/L 30/0.7, half the gate area. In the buffer
  alone, driven through switches as in the chain, Q2 after a slot at 0.05 V reads within 0.24 mV
  of Q2 after a full-scale slot at tt, against 4.4 mV before. A larger Miller capacitor for less
  noise brought the error back (1.0 to 2.3 mV at 1.35 pF).
- The larger sinks carry more noise current. The estimate is 437.6 uV at tt, 407.5 uV at ss_cold,
  473.3 uV at ss_hot, 483.2 uV at ff_hot and 479.6 uV at fs_hot against the 500 uV limit. The
  buffer settles in 100 to 106 ns, its phase margin is 60.8 to 73.1 degrees and its dc loop gain
  at least 66.4 dB at both ends of the range at the five corners. At 0.15 V the pair keeps 244 mV
  at fs_hot, and at vclamp the tail keeps 384 mV at ss_cold. At the crossings (make crossings,
  every block extracted) the tail keeps 329 mV at sf, 1.62 V, -20 C, about 0.15 V above its
  vdsat, and the noise estimate reaches 483 uV at ss, 1.62 V, 85 C with low passives.
- In the first drawing of the folded stage the sinks and cascodes were split into 5 um and 2.5 um
  fingers, which fall in other model bins than the schematic's widths, and the extracted dc loop
  gain at fs_hot fell by 3 to 5 dB. Metal1 over the fold regions and a long load_bias riser left
  the ff_hot phase margin at 55.5 degrees. The sink, cascode and pair fingers now keep the bin of
  their schematic width, the fold regions carry metal1 only at their vias, and the diode-side
  cascode sits by the load resistor (output_buffer configuration, extracted buffer). The 6 um load
  fingers still fall in a narrower bin than the 12 um schematic devices, as the script notes.
- The vpre hold samples its own kT/C at t_S, about 14 uV on 20 pF at 27 C and 16 uV at 85 C, and
  it lands on every signal of the frame. The noise estimate does not hold it; in quadrature it adds
  less than 1 uV.

Light past full scale
---------------------

These come from the over-range bench (Q1 at 10, 100 and 1000 times full scale beside steady Q2
to Q4), run with `signoff sim` at the corner named on copies of the tree, on 2026-12-24, first on
the schematic and, from the feed gate on, with the extracted core.

- With floors on pd and col alone, Q1 at 1000 times full scale read 25 mV at tt. The reset pfet
  cannot source 41 uA, so pd sat near 0.2 V all through reset and the column was already at its
  floor when the reference was taken. The column floor's gate is now switched with clamp: at 0.93
  VDD while the clamp is on it holds the column about 0.1 V below its reset level, so the
  reference is never eclipsed, and at 0.51 VDD after t_R it is the floor.
- The first anti-eclipse level, 0.89 VDD, held the column 0.16 to 0.18 V below reset. At ss_cold
  the full-scale column step (574 mV on the schematic) and that margin no longer fitted above the
  floor, and Q1 read 5% under full scale at 100 times. The frame after 1000 times also moved every
  other quadrant by 3.3 mV, because X came back Cc times 0.18 V above vcr and the clamp closing
  22 cycles before t_R handed about 1 pC to the shared vclamp, whose follower settles in about
  1 us. The level is now 0.93 VDD, and the clamps close right after a reference slot that now comes
  first, 64 cycles before t_R.
- A bright column falls up to 0.1 V between release and t_R while its clamp is closed and draws
  up to 0.6 pC from its Cr. Through the feed that pulled vclamp and the other references at t_R,
  and the steady quadrants read 0.8 to 1.3% high in the 10 and 100 times frames. A feed gate now
  opens each quadrant's feed from release to t_R. Its first netlist drove the transmission gate
  from the inverted NAND output, so the feed was open all frame but that window and every signal
  lost 190 mV; the second used a pfet_01v8_lvt at L = 0.15 um, which has no model.
- A column leaving its floor at reset throws the floor device's gate charge onto the low tap. With
  the taps on the vclamp divider, that raised vclamp 1.3 mV in the reference slot after every
  over-range frame. The taps have a divider of their own.
- The hold capacitors return their charge to vclamp when sample closes after the read slots. An
  over-range quadrant holds its floor there, so its dump is larger, and with 20 cycles to release
  the others' references were still 0.7 mV low at t_R. Release is now at cycle 70 (frame of 174
  cycles), which gives vclamp 2 us.
- Q1's over-range slot drives the pin to about 50 mV, under the buffer's range. After one cycle of
  precharge the pin was still 65 mV short of vclamp when Q2's read began, and Q2 read 0.5 to 0.75%
  low at every corner. Each slot now has two cycles of precharge and four of read.
- With the floor on a plain tap at 0.52 VDD, X reached -6 mV at ff_hot. The low tap is at 13.75
  of 27 units.
- The photodiode floor at W = 2 um let pd reach 9.5 mV at ss_cold at 41 uA. It is W = 8 um, and
  its source adds about 4.5 fF to pd, which model/pixel.py now carries (29.5 fF besides the
  junctions).

Drawn core
----------

- The drawn pd wiring is 56 fF a quadrant, which the schematic did not carry. The extracted core's
  conversion gain is about 14% lower than the schematic's (full scale reads 413 mV at ss_cold
  against 485 mV), and the transfer bench's swing at ss_cold is 565 mV on the extracted core.
- An early layout spread the four pd capacitances by 0.27%, because the column lines under the
  array coupled into Q3 and Q4. Ground lines on met2 along the top and bottom edges of the array
  bring the spread to 0.016%.

Channel model
-------------

These come from the model bench (`signoff sim` at tt, on the extracted core, 2026-12-24).

- Taking the read as one ratio Ch/(Ch+Cbus) from the clamp bench put the model 1.5% low at tt.
  The clamp bench gave 0.968 and the chain reads 0.979, because the buffer's input capacitance is
  not linear and the bench's deepest step went below the chain's range. The clamp bench now runs
  five steps over the chain's range and the model interpolates the read transfer between them.
- The model's dark level was 1.0 mV at tt against 4.8 mV in the chain. When the clamp opens at
  t_R the floor bias steps down by about 0.42 VDD and couples about -1.9 fC onto pd after X is
  already floating, so it reads as signal. The pixel bench now measures that charge and the charge
  of the reset gate's release, and the model applies both.
- At ss_hot the model's dark level was 4.9 mV against 6.5 mV in the chain. With the floor bias on
  its high tap the column floor conducts and lifts the column by about 2.6 mV until t_R, and that
  lift reads as signal once it falls away. The pixel bench now sweeps the column with the clamp on
  as well, and the model takes that transfer up to t_R.

- With every block simulated from its extraction, the model read 4.4 to 5.3% above the
  transistors (5.26% at ff_hot, over the 5% row), from a whole CI run of the chain on the
  extracted blocks. The model's clamp bench had one clamp on its bus, while the chain's bus also
  carries the bus wiring of the three other drawn clamps (about 16 fF each), so the model's read
  sharing was about 0.965 where the chain's is lower. The clamp bench now hangs the three other
  clamps on the bus with their read gates open, and the model reads 0.10% off at ff_hot
  (`signoff sim` of the model bench, extracted blocks).

Gain mismatch through the chain
-------------------------------

These come from the mismatch bench at tt, 1.62 V, 40 samples on the extracted blocks (`signoff
sim`, 2026-12-24, with the held precharge level and before the buffer's first stage was folded).

- The chain's gain-mismatch sigma (0.0091%) is below the core's own row (0.029%) and the clamps'
  (0.0138%), which looked as if a mismatch draw were missing from the extracted chain. None is.
  The mismatch bench now prints each column's and each clamp's gain beside the pin's. Every
  quadrant's pin signal spreads by 0.026% over the samples, but most of that is common to all
  four (buffer, bias and vclamp), so it leaves Q1 against the mean of the others untouched.
- The core's row takes one lit frame's column fall from t_R to t_S. The same fall in the chain
  mismatches by 0.031%, as in the core bench. The chain's gain is the lit frame less the dark
  frame, which cancels what each column does without light (release injection of the reset
  gate, settling of the sink), and the column signal then mismatches by only 0.0049%.
- What is left adds in quadrature: column signal 0.0049%, coupling onto X 0.0035% and the
  clamp with its read share 0.0078% give 0.0099%, against 0.0091% at the pin. The clamp bench
  (0.0138%) divides each slot's fall by its column's fall in one frame, and we have not split
  its larger figure further.
- The signed mismatch has a mean of -0.075% (Q1 reads lowest, Q4 highest), set by the held
  precharge level below rather than by mismatch. The sigma row does not see it.

Held precharge level
--------------------

- A flash of 1000 times full scale on all four quadrants from cycle 10 of a frame, after its
  reference slot, moved that frame's signals by 0.89% at tt (over-range bench, extracted blocks).
  The flash pulls every column 0.12 V in reset, through the re-closed clamps that pulls vclamp
  down by 5 to 15 mV, and each slot's bus was precharged from vclamp at its own moment. Every slot
  is now precharged from vpre, which the bias block holds on 20 pF from t_S until sample closes
  after the read-out, and which tracks vclamp at every other time, idle included. The same run
  gave 0.15%.
- Each slot's precharge hands the bus share of the previous level (about 80 fF) to the hold, so
  vpre steps down by about 1.5 mV after a full-scale slot and the later quadrants read a little
  higher. Equal light read 0.14 mV higher in each later slot (frame bench at tt), and the
  frame bench's position error rose from 1.26% to 1.46% at tt. A larger hold would halve this at
  10,000 um2 a step.
- The remaining 0.15% came from the drawn clamp. X and vcr still fall 30 to 35 mV in Q1's slot,
  and the extraction couples vcr to the bus by 2.3 fF a clamp and X to the hold node by 4.5 fF.

Open
----

- The frame bench's figure is 1.49% at tt (row function_tt, at most 2%), set by the dim spot
  (0.16, 0.12, 0.04 and 0.08 of full scale), whose y reads 0.385 against 0.400. Its signals after
  the dark frame is subtracted are 72.6, 55.0, 19.4 and 37.2 mV; scaled to Q1, Q2 reads 0.9%, Q4
  2.5% and Q3 6.9% above the 4:3:1:2 of its light (frame bench at tt in the CI run at 22f67b1,
  every block extracted). A common offset of 1.7 to 1.9 mV in every quadrant accounts for all three
  ratios. The dim spot is read after a frame at full scale, and the shared reference carries such
  a lag: at cycle 30 the hold capacitors return the last frame's charge through the closed clamps
  and feeds into vclamp, whose follower has not recovered when each vcr is frozen at release. We
  have not measured that offset apart in a run of ours.
- The dark noise estimate is 387 to 465 uV over the five corners (CI run at 214dbd9) and reaches
  483 uV at ss, 1.62 V, 85 C with low passives in the crossings, against 305 to 348 uV before the
  buffer's first stage was folded and a target of 250 uV. The largest term is the sinks' noise
  current, whose size the slew after a slot under the range sets (see Folded first stage).
- The over-range crosstalk is 0.42% at fs_hot against the 0.5% row (CI run at 214dbd9). Every
  steady quadrant moves by about 0.5 mV alike, up in the frame with Q1 at 100 times full scale and
  down in the frame after, which points at the vpre hold taking the bus share of Q1's slot (see
  Held precharge level) rather than at the buffer. A larger hold would shrink it at 10,000 um2 a
  step.
- The held precharge level does not always track vclamp. In the mismatch bench at 1.62 V the dark
  frame's reference slot reads 0.600 to 0.703 V over the 40 samples at ss_cold and 0.601 to
  0.621 V at tt (`signoff sim` at 22f67b1, every block extracted). In sample 25 at ss_cold vpre
  starts the first run frame 161 mV above vclamp and closes only 35 mV of that in 70 cycles of
  tracking (the same sample rerun in plain ngspice with vpre saved). Its track gate is a minimum
  nfet_01v8 beside a pfet that is off near 0.6 V at 1.62 V, so at ss_cold the nfet has little
  overdrive at vclamp and a mismatch draw can leave it in weak inversion. The reference slot and
  every slot's precharge then carry the same offset, which moves from frame to frame, and the lit
  frame less the dark frame reads 15% low in that sample. No row sees it, because offset and gain
  mismatch compare the quadrants with each other. The track gate wants the overdrive that the
  clamp's lvt gates have.
- The sink's 1% knee is 0.37 to 0.43 V, above the 0.36 V of the budget, because the W = 2 um,
  L = 4 um lower device saturates near 0.25 V.
- The bias block takes about 29.5 uA from VDD besides the bench current (about 27 uA, plus
  2.5 uA in the floor divider), against about 20 uA in the budget.
- The kit-cell sequencer deck of the power bench is the longest run of CI (508 s in the last
  run, beside the OpenROAD flow on two cores); it keeps trtol=1, since every looser setting
  tried miscounted.
