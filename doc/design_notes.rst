Design notes
============

Each entry is a failure met while building the first cut, with its cause and the fix. Figures
come from schematic runs at the corner named, made on 2026-12-23 with `signoff sim` on the bench
named or with plain ngspice on cut copies of it; the last CI run's figures are in the README.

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
  pad (100 ohm source, 1 pF), and a frame costs 15.4 CPU seconds at ss_cold in the last CI run.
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

Pixel and columns
-----------------

- The column top at ss_cold came out at 0.93 V with the lvt follower at W/L 10/1, and full scale
  left the column only 45 mV (ss_cold) and 30 mV (ss_hot) above the sink's 98% current point.
  The follower is now W/L 20/1, which leaves about 60 mV at both ends.
- The dark column drifted 3.4 mV over 5 us at ss_hot. ngspice puts gmin (1e-12 S) across each
  pnp junction, which leaks 2.6 pA a cell against 1.1 pA of real leakage at 85 C. The frame
  bench sets gmin to 1e-15.
- The first model tests passed with a 6% capacitance error, because pytest.approx adds an
  absolute tolerance of 1e-12 that swallows femtofarads. Every comparison now sets its absolute
  tolerance.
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

Output buffer
-------------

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

Open
----

- With the memory gone the bright spots set the frame bench's figure (0.96% at tt). Q1 at 0.8 of
  full scale reads about 2.5% low against the dim quadrants, which is the pixel's compression
  (junction capacitance and follower gain over the swing).
- The sink's 1% knee is 0.37 to 0.43 V, above the 0.36 V of the budget, because the W = 2 um,
  L = 4 um lower device saturates near 0.25 V.
- The bias block takes about 27 uA from VDD besides the bench current, against about 20 uA in the
  budget.
- The buffer's loop gain at out = 0.15 V is 28 to 52 dB at tt and the hot corners, below the
  66 dB of the budget (61 dB at ss_cold). The lowest real output is 0.2 to 0.29 V, where the
  follower error is at most 1.3 mV from its mid-range value.
