Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation against the
specification and the locked limits. A second reading later added cases S1 to S4. The table keeps
each failing case, its severity, the fix and the test or run in this project that covers it.
Where the covering part is not built yet, the table says so and signoff/pending lists it.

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
     - Span budgeted after t_R, frames at 0.9 to 1.2 FS, crossing interpolated, full scale
       (41.4 nA) set from the ss_hot gain.
     - transfer bench (swing and linearity rows). tests/test_post.py on the transfer fit.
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
     - Clamp and sample re-close together at cycle 24. Each clamp has its own Cr behind 50 kOhm.
       vclamp is driven by an OTA follower.
     - frame bench (full-scale frame before the dim spot, bright spot twice), vref bench. The
       first cut read the dim spot 1.46% off at tt; with a 15 kOhm feed and a 20 uA follower it
       reads 0.3% off.
   * - R7
     - medium
     - The clamp re-closing at cycle 0 kicked vclamp during Q1's precharge.
     - Clamp re-closes at cycle 24, after the read slots.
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
       The sequencer's Icarus bench is not built yet.
   * - R11
     - low
     - d_cosim draws no supply current.
     - The power bench runs the Yosys netlist of the sequencer on kit cells at transistor level.
     - power bench (power row).
   * - R12
     - low
     - Budget figures were off (junction capacitance, follower saving, noise terms).
     - Corrected in the plan, and the model carries the kit's junction parameters.
     - tests/test_pixel_model.py against an ngspice C-V sweep of one quadrant.
   * - R13
     - low
     - dark_shift_mv and gain_error_pct could meet a lone maximum by their sign.
     - Both are printed as magnitudes.
     - tests/test_post.py (dark shift in both orders). gain_error_pct comes with the model bench,
       not built yet.
   * - R14
     - medium
     - The plan gave no CPU cost per frame.
     - One frame costs at most 20 CPU seconds at ss_cold, recorded in the README.
     - README (frame bench at ss_cold in the last CI run, 15.4 CPU s a frame under the full
       load of CI), and the CI time recorded there (24.1 minutes).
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
     - A reference slot in cycles 24 to 29 with pre on shows vclamp through the buffer. Every
       signal is the reference slot minus its quadrant slot.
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
