Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation against the
specification and the locked limits. A second reading later added cases S1 to S4, and a review of
the first cut, read from its netlists and run on the schematic, added V1 to V7. The table keeps
each failing case, its severity, the fix and the test or run in this project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - A frame is read out during the next one, so a bench of two frames never reads its second,
       and the first read slots of a run hold only the DC solution.
     - Every chain bench ends with a read-out tail, and its measures name the frame whose slot
       they read.
     - frame, transfer, mismatch, power and demo benches.
   * - R2
     - high
     - A source-side nfet select at VDD sets the column top near 0.75 V at 1.62 V, slow, -20 C,
       so full scale clips.
     - Gate pfet in the follower's drain. The lvt follower is W/L 20/1, which puts the column top
       at 0.95 V at ss_cold.
     - transfer bench at ss_cold (swing row). Follower DC sweep against model/pixel.py in
       tests/test_pixel_model.py.
   * - R3
     - high
     - The swing budget carried the pre-reference loss, and 0.25 FS steps made the 3% point jump
       between frames.
     - Span budgeted after t_R, frames at 0.9 to 1.2 FS, crossing interpolated. Full scale
       (46 nA) is set from the extracted array's ss_hot gain; set from the schematic's, it read
       379.8 mV there.
     - transfer bench (swing and linearity rows, own row full_scale_span: 419.5 mV at ss_hot in
       the CI run at 22f67b1). tests/test_post.py on the transfer fit.
   * - R4
     - high
     - A pfet_01v8 input pair follows only up to 0.3 to 0.46 V at 1.62 V, slow, -20 C.
     - pfet_01v8_lvt pair, L 0.5 um, well on the tail. The DC sweep at ss_cold follows within
       1 mV from 0.12 to 0.905 V.
     - loop bench at 0.15 V and at vclamp, settle bench, every corner.
   * - R5
     - high
     - Minimum nfet switches sit at threshold at vclamp at ss_cold.
     - lvt transmission gates at L = 0.35 um, 0.29 to 0.30 V of overdrive at ss_cold.
     - frame and settle benches at ss_cold.
   * - R6
     - high
     - A shared divider for vclamp droops with the light of the previous frame.
     - The clamp closes right after the reference slot (cycle 6) and sample after the read slots
       (cycle 30), 64 and 40 cycles before t_R. Each clamp has its own Cr behind a 15 kOhm feed,
       gated open from release to t_R. vclamp is driven by an OTA follower.
     - frame bench (full-scale frame before the dim spot, bright spot twice), vref bench. The
       first cut read the dim spot 1.46% off at tt; with a 15 kOhm feed and a 20 uA follower it
       reads 0.3% off.
   * - R7
     - medium
     - The clamp re-closing at cycle 0 kicked vclamp during Q1's precharge.
     - The hold capacitors return their charge only at cycle 30, after every read slot. The
       clamp closes at cycle 6, during Q1's precharge, with only its X node's small charge, and
       the floor bias that switches with it has a divider of its own.
     - mismatch bench (gain_mismatch rows), frame bench position error.
   * - R8
     - medium
     - A plain Miller capacitor leaves 53 to 58 degrees, and a weak output device leaves
       saturation at 0.15 V.
     - Nulling resistor of kit poly, gm2 of 690 to 865 uS at gm/ID 17 to 22.
     - loop bench (phase_margin row, both ends), settle bench, every corner.
   * - R9
     - medium
     - The mismatch rows had no corner list.
     - 40 fixed-seed samples at tt and ss_cold, both at 1.62 V, in the locked rows.
     - mismatch bench under the offset and gain_mismatch rows.
   * - R10
     - medium
     - After reset or en the first read slots carry stale data, marked valid.
     - Bias and vclamp stay on with en low. sync is low for the first frame after reset or en.
     - frame bench (sync checked in both run frames after reset and after en, in post/frame.py).
       sequencer bench (tb/sequencer_tb.sv on the RTL and the kit-cell netlist): every control
       checked in every cycle with en and rst_n moved at seeded random phases, and sync never
       high over a frame whose integration was cut (row logic_bench); the reset test
       (row logic_reset); the planted fault sync_one_cycle_late.patch.
   * - R11
     - low
     - d_cosim draws no supply current.
     - The power bench runs the Yosys netlist of the sequencer on kit cells at transistor level.
     - power bench (power row).
   * - R12
     - low
     - Budget figures were off (junction capacitance, follower saving, noise terms).
     - Corrected in the plan, and the model carries the kit's junction parameters.
     - tests/test_pixel_model.py against an ngspice C-V sweep of one quadrant. The channel model
       (model/warpquad.py) takes the capacitance against bias from a sweep of one extracted
       quadrant at every corner in the model bench (row model_gain).
   * - R13
     - low
     - dark_shift_mv and gain_error_pct could meet a lone maximum by their sign.
     - Both are printed as magnitudes.
     - tests/test_post.py (dark shift in both orders). model bench, which prints gain_error_pct
       as a magnitude; tests/test_channel_model.py (a model above or below the transistors gives
       the same error).
   * - R14
     - medium
     - The plan gave no CPU cost per frame.
     - One frame costs at most 20 CPU seconds at ss_cold, recorded in the README.
     - README (frame bench at ss_cold with every block extracted, 11.5 CPU s a frame, `signoff
       sim` beside a CI run), and the CI time recorded there (23.8 minutes).
   * - S1
     - high
     - With en low the columns sit at 0 V. When en rises, Cc must return 5.1 pC through the
       50 kOhm feed, and about 80 mV remains at the first t_R.
     - The sequencer runs a primed interval of 80 cycles (4 us) after reset or en (pixels in
       reset, columns on, clamp and sample closed) before the first run frame, and sync stays low
       in the frame after it.
     - frame bench, en off and on in frame 6, then the bright spot (restart spot) in the position
       error.
   * - S2
     - high
     - vclamp never showed on the pin, so signals needed a dark frame, and a 50 mV supply drift
       after it read as 18.5 mV of light in every quadrant.
     - A reference slot in cycles 0 to 5 with pre on shows vclamp through the buffer, before any
       clamp closes. Every signal is the reference slot minus its quadrant slot.
     - frame bench, supply stepped 50 mV after the dark frame. transfer, mismatch and demo
       benches use the same definition.
   * - S3
     - medium
     - The spot pattern was symmetric about the diagonal, so exchanged Q2 and Q4 went unseen.
     - Spot levels Q1 0.8, Q2 0.6, Q3 0.2, Q4 0.4 (x = 0.2, y = 0.4).
     - frame bench. tests/test_post.py catches the exchange (20% error).
   * - S4
     - medium
     - The rising step starts at the pre edge, 50 ns before the read edge, and held levels
       400 mV apart step the bus by only 384 mV.
     - Rising settling is counted from the pre edge, falling from the read edge, and the held
       levels step the bus itself by 400 mV or more.
     - settle bench, both directions, every corner.
   * - V1
     - high
     - One quadrant at ten times full scale or more moved the other three by 1.7 to 5% in that
       frame and about 2% in the next. Its photodiode went to -0.47 V, X fell below VSS, switch
       junctions and the off read gate conducted, and the clamp's return kicked vclamp before the
       reference slot. At 1000 times the light between release and t_R could eclipse the reference.
     - Floors on pd and col on a switched bias keep pd, col, X and H above VSS, and hold the column
       within about 0.1 V of its reset level until t_R, so the reference is never eclipsed. The
       reference slot comes first and the clamps close right after it. A feed gate keeps each
       quadrant's Cr off vclamp from release to t_R. The floor taps have a divider of their own,
       release is at cycle 70, and each slot precharges for two cycles.
     - overrange bench at every corner, with rows overrange_reading (at least full scale at 10,
       100 and 1000 times), overrange_crosstalk (under 0.5% in that frame and the next),
       overrange_recovery (function_tt bound in the frame after) and overrange_floor, in
       signoff/warpquad.toml. Design notes, section on light past full scale.
   * - V2
     - medium
     - The swing printed at the slow corners was the span at 1.2 of full scale, where the 3%
       deviation had not been reached: a lower bound printed as a measurement.
     - The transfer bench runs frames on to 1.6 of full scale, past the column floor, and the
       post script fails where the 3% point is not crossed.
     - transfer bench (swing rows); tests/test_post.py (a straight line has no swing, the
       crossing is interpolated, worst quadrant in either order).
   * - V3
     - medium
     - The dark level (reference slot minus quadrant slot, no light) of a few mV was not printed,
       so a user without a dark frame would read positions and power off.
     - Printed as dark_level_mv at every corner (unjudged) and stated in the README with its
       removal by a dark frame.
     - frame bench; tests/test_overrange.py (dark level per quadrant).
   * - V4
     - low
     - The noise estimate weighted the vclamp path with the 1.2 us between slots, though the
       reference on X is taken at t_R of the frame before, and the column spectrum counted the
       reset kT/C that double sampling cancels.
     - Each source has its own interval from the frame's cycle numbers (column 5 us, vclamp from
       t_R to the next reference slot, buffer from the reference to the Q4 slot), and the estimate
       says where it is conservative.
     - noise bench; tests/test_noise.py (known answers, wrong or swapped intervals fail).
   * - V5
     - low
     - With en low the bus floated and the pin drifted.
     - pre is on whenever no read gate is, idle, primed and in reset included.
     - frame bench (idle_pin_mv, the pin with en low against the reference slot, printed).
   * - V6
     - medium
     - CI took 27.7 minutes, 16 of them in the power bench alone, before the drawn core and the
       faults were added.
     - The power bench runs the kit-cell sequencer alone and the co-simulated chain at once and
       prints their sum. With the drawn core CI still took about 34 minutes, so the co-simulated
       sequencer in every chain bench now takes a digital clock with a time point before each
       edge, which cuts a chain bench's CPU time about five times.
     - power bench; the CI run on a clean clone at 214dbd9 took 25.4 minutes with every block
       extracted and five corners (README);
       tests/test_power.py.
   * - V7
     - low
     - Every chain deck typed its slot times as absolute numbers.
     - The frame's cycle numbers, its full-scale current and the functions frame_at, read_at and
       light_at live in benches/frame.inc, and a test holds them equal to the sequencer's.
     - every chain bench; tests/test_frame_timing.py.

Review of the drawn core, the model and the logic
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 32 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - W1
     - high
     - The settle bench took each final value at the end of its own 200 ns read slot and searched
       only that slot, so the settling row could not fail.
     - Each level is held for 1.2 us. post/settle.py takes the final value at the end of the hold
       and the last exit from the 0.4 mV band over the whole hold.
     - settle bench at every corner, every block extracted (worst 118.1 ns, CI run at 214dbd9);
       tests/test_settle.py (a tail that settles at 250 ns reads 250 ns and fails the row). The
       settle bench hangs four clamps on the bus, as the chip has.
   * - W2
     - medium
     - A supply change between t_R and the read-out moves every signal by about 0.34 of the change.
     - Open. A shielded reference channel read in the reference slot is the next piece of work.
     - none yet.
   * - W3
     - medium
     - The noise row is the dark read noise but was not named so, and post/noise.py typed the clamp
       and bus capacitances.
     - The noise bench measures Cc, X, the hold node and the bus with an AC fixture of clamp and
       buffer cells, and the post script prints the photon shot noise at full scale and the total
       beside the dark read noise, unjudged.
     - noise bench at every corner, every block extracted (CI run at 22f67b1: dark read noise
       387.2 to 464.7 uV, total at full scale 568.3 to 624.9 uV, unjudged); tests/test_noise.py.
   * - W4
     - low
     - The main figure holds only the kit's smaller MIM mismatch coefficient and no pnp junction
       mismatch.
     - Open, for the next piece of work.
     - none yet.
   * - W5
     - low
     - No signed-off corner or crossing ran a skewed process.
     - sf and fs at 1.62 V, -20 and 85 C are in the crossings configuration.
     - make crossings (doc/crossings.rst), every block extracted. It runs the loop, follower,
       vref, settle, noise, one-frame and over-range benches there; transfer, mismatch and power
       are not run at the crossings. Every row holds at every crossing in the run of 2026-12-25.
   * - W6
     - medium
     - The extracted core carries Magic's n-well area capacitance on each pd on top of the pnp
       model's junction, and the pd nets of neighbouring quadrants couple by 0.41 fF.
     - The first pd rows of vertically neighbouring quadrants faced each other on met1 across the
       seam. A met1 ground line tied to the shared substrate rings now runs along both seams, and
       the largest coupling between two pd nets is 0.012 fF. The duplicated n-well term is stated
       beside the gain in the README and the datasheet, and the model bench prints the gain without
       it (2148.7 against 1879.9 uV/fC extracted at tt) and without both duplicated terms (2142.9
       uV/fC, see X4), CI run at 22f67b1.
     - column bench (prints every pd pair's coupling, pd_coupling_max_ff 0.410 fF before and 0.012 fF
       after, `signoff sim` at tt); overrange bench, every block extracted: crosstalk 0.36 to 0.40%
       over the corners before (CI run at cb07e2b) and 0.18 to 0.27% after (CI run at 0e7f4ba);
       tests/test_column.py.

Review of the drawn chain
-------------------------

The drawn chain was read and run on a clean clone, with the buffer, settle, transfer and
over-range benches at the crossings and at fs_hot. A reading of the plan for the buffer fix added
Y1. The modes and the macro carry the other findings of that reading (Y2 to Y6) and X5, which stay
open here.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 32 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - X1
     - high
     - At fs, 1.62 V, 85 C (the kit's fs makes the pfet fast and the nfet slow) the buffer's input
       pair had 83 mV across it at 0.15 V, so the dc loop gain there was 11 dB and the settling
       251.9 ns, while the loop bench judged only the phase margin. The follower error changed by
       up to 49.5 mV over the range.
     - fs_hot is a signed-off corner of warpquad, output_buffer and bias. The first stage is folded
       into nfet sinks (see Y1). The loop bench prints the dc loop gain at 0.15 V and at vclamp,
       and the follower bench the error span and the pair's and tail's voltages at both ends.
     - CI run at 214dbd9: settling 104.8 / 110.1 ns and phase margin 70.2 / 69.4 degrees at
       fs_hot, model_gain met at all five corners; output_buffer rows buffer_dc_loop_gain (lowest
       64.8 dB, fs_hot, 0.15 V) and buffer_follower_error_span (at most 0.031 mV) at every
       corner; make crossings.
   * - Y1
     - high
     - A larger pair drop alone could not fix X1, because the pair's drop moves by 0.34 V between
       ss_cold and fs_hot and the tail had only 0.32 V at vclamp at ss_cold.
     - The pair drains into nfet sinks whose drain level the cascode bias holds at 0.09 to 0.13 V
       at every corner, through cascodes into a cascoded lvt pfet mirror. The gm/ID tables now
       include fs_hot and sf cold.
     - follower bench at the five corners (output_buffer configuration) and at the crossings, on
       the extracted buffer: the pair keeps at least 240 mV at 0.15 V (fs, 1.62 V, 85 C) and the
       tail at least 329 mV at vclamp (sf, 1.62 V, -20 C).
   * - X2
     - medium
     - The documents overstated what was run: an empty pending list beside a listed miss, a
       settling row without the crossing's figure, sf named as the skew with the least headroom,
       and fs described as nfet fast and pfet slow.
     - The README's results, its pending statement and the datasheet's settling row come from one
       CI run, and doc/crossings.rst from one crossings run. fs is named as pfet fast and nfet slow
       everywhere.
     - the README and the datasheet from the CI run at 22f67b1, doc/crossings.rst from the
       crossings run of 2026-12-25.
   * - X3
     - medium
     - The chain's gain-mismatch sigma (0.0099% at tt) was below that of the core (0.029%) and of
       the clamps (0.0138%), which would point to a mismatch draw missing from the chain.
     - None was missing. The mismatch bench prints each column's and each clamp's gain beside the
       pin's. The chain's gain is a lit frame less a dark frame, which cancels the column's own
       release injection and sink settling; the column signal then mismatches by 0.0049%, the
       coupling onto X by 0.0035% and the clamp with its read share by 0.0078%, 0.0099% in
       quadrature against 0.0091% at the pin.
     - mismatch bench at tt, 40 samples on the extracted blocks; doc/design_notes.rst.
   * - X4
     - low
     - The README said that Magic's MIM extraction lowers the gain.
     - The met4-over-met3 overlap that Magic adds beside every MIM unit raises the gain by about
       0.1%, and the n-well area term under the pnp cells lowers it by about 13%. The model bench
       prints the gain without both.
     - model bench at tt in the CI run at 22f67b1 (1879.9 uV/fC extracted, 2142.9 uV/fC without
       both terms, 2148.7 without the n-well term alone, 1870.8 without the MIM overlap alone).
   * - X5
     - medium
     - Four separate clamp arrays take 77% of the area and leave each quadrant's Cc/Ch open to a
       gradient across the macro.
     - Open. One shared, common-centroid array belongs to the macro's top-level script.
     - none yet.
   * - X6
     - medium
     - A flash of 1000 times full scale on all four quadrants from cycle 10 of a frame moved that
       frame's signals by 0.3 to 0.55%, because every slot was precharged from vclamp at its own
       moment while the flash pulled vclamp down through the re-closed clamps.
     - Every slot is precharged from vpre, vclamp held on 20 pF from t_S until sample closes after
       the read-out. The drawn clamp runs h and the bus in a channel
       of their own with grounded metal beside them, so no coupling from col, X, vcr or vclamp onto
       h or the bus exceeds 0.22 fF.
     - over-range bench, own row overrange_readout_flash (at most 0.1%) at every corner:
       0.019 to 0.031% in the CI run at 22f67b1.
   * - Y2
     - high
     - Integration-time settings judged on cycle counts miss a 1% ratio row, because the release window
       adds about 41 ns of exposure at every setting, and a setting decoded directly can change
       inside a frame.
     - Open, with the integration-time mode: judge each setting against its effective exposure and
       register the mode inputs at the start of a frame.
     - none yet.
   * - Y3
     - medium
     - With a dark channel as reference, each slot's bus precharged from vclamp at its own moment carries
       a supply step between slots into the difference.
     - Every slot is now precharged from vpre, one level held for the whole read-out (see X6). The supply
       bench comes with the dark-reference mode.
     - none yet.
   * - Y4
     - high
     - A 1 uA sleep row can neither be met nor measured with the bias current drawn through the IP and a
       running sequencer.
     - Open, with the power-down mode.
     - none yet.
   * - Y5
     - medium
     - In a dark-channel mode any light reaching the shielded channel is multiplied by the over-range
       factor, and ideal bench sources cannot show it.
     - Open, with the dark-reference mode: a leak source into its pd swept from 1e-5 to 1e-3.
     - none yet.
   * - Y6
     - low
     - With the clamp capacitors in one shared array, the drawn cds_clamp no longer exists in the macro.
     - Open, with the macro: the shared array becomes a drawn cell with a configuration of its own.
     - none yet.
