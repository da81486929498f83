* FRAME TIMING
* Cycle numbers as in rtl/sequencer.sv. rst_n releases at 100 ns and the en synchroniser passes
* two more clock edges, so the primed interval starts on the clock edge at 226 ns.
.param tclk=50n
.param frame_cycles=174 prime_cycles=80 slot_cycles=6 pre_cycles=2
.param cycle_clamp=6 cycle_hold=30 cycle_release=70 cycle_reference=72 cycle_sample=172
.param t_prime=226n
.param t_run={t_prime + prime_cycles*tclk}
.param tframe={frame_cycles*tclk}

* Start of a cycle of run frame k (the first run frame is 1)
.func frame_at(k, cycle) {t_run + (k-1)*tframe + cycle*tclk}

* Pin level of run frame k, read 10 ns before the end of its slot in frame k+1: slot 0 is the
* reference (vclamp through the buffer) and slots 1 to 4 are Q1 to Q4.
.func read_at(k, slot) {frame_at(k+1, (slot+1)*slot_cycles) - 10n}

* Photocurrent of run frame k changes 500 ns into it, while the pixels are in reset.
.func light_at(k) {frame_at(k, 10)}

* FULL-SCALE PHOTOCURRENT
* 230 fC in 5 us, about 420 mV at 1.62 V, slow, 85 C on the extracted array. Without the n-well
* term that Magic counts twice the span is about 490 mV, still inside the linear swing.
.param ifs=46n
