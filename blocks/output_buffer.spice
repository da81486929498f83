* TWO-STAGE MILLER AMPLIFIER
* The first stage is folded: the pair drains into nfet sinks, whose drains the cascode bias holds
* at 0.09 to 0.13 V at every corner, so the pair's room at the bottom of the range no longer
* depends on the gate-source drop of a load.
.subckt buffer_amp VDD VSS vbp inp inn out

* tail, two bias units
xtail1 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy of the bias diode, 6.3 uA
xtail2 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ vdsat 0.18 V cold, 0.22 V hot

* input pair, well on the common source
xin1 fold1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=30 l=0.7 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ 0.21 uA/um: the tail keeps 0.33 V at vclamp at sf cold
xin2 fold2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=30 l=0.7 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ 0.24 V across it at 0.15 V, fs, 85 C; 21 um2 of gate keeps its charge off the bus

* folding sinks
xsink1 fold1 sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ 13.7 uA, 0.46 uA/um: vdsat 0.06 to 0.09 V under the fold level
xsink2 fold2 sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ above the whole tail current, so a fold never rises into the pair

* cascodes
xcas1 load_bias cas_bias fold1 VSS sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ 7.4 uA, at the cascode diode's density
xcas2 first cas_bias fold2 VSS sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* cascoded load mirror
* A plain mirror left its two devices 0.5 V apart in drain voltage, and the 4% current error
* unbalanced the pair enough to turn common-mode input into 30 dB of output at fs, 85 C, which
* the follower sees as lost loop gain. The cascodes hold both load drains equal, and the resistor
* in the diode branch biases them.
xload1 load1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 0.6 uA/um, gm/ID 7 to 10
xload2 load2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xload_cas1 mirror load_bias load1 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ same density as the load
xload_cas2 first load_bias load2 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xload_resistor mirror load_bias VSS sky130_fd_pr__res_high_po_0p35 l=50  $ 0.35 V across the load devices at 7.4 uA

* SINK AND CASCODE BIAS
xsink_source sink_bias vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 1.05 uA from vbp
xsink_diode sink_bias sink_bias VSS VSS sky130_fd_pr__nfet_01v8 w=2.3 l=1 ad=0.667 as=0.667 pd=5.18 ps=5.18  $ one thirteenth of a sink

* sink gate filter
* The bias diode's noise current reaches both sinks thirteen times over, and the load mirror passes
* it at the output above a few MHz instead of cancelling it. The RC corner near 3 MHz takes out
* most of it, and the sinks' own noise remains.
xsink_filter sink_bias sink_gate VSS sky130_fd_pr__res_high_po_0p35 l=50  $ about 50 kOhm, gates only
xsink_cap sink_gate VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 0.97 pF, beside the Miller capacitor
xcas_source cas_bias vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcas_diode cas_bias cas_bias cas_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode at its own current density
xcas_triode cas_mid cas_bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ swept: sets the folds 50 mV above the sinks' vdsat

* output stage, eight drive units and eight source units
* The drive is repeated rather than multiplied so that every unit draws its own mismatch.
xdrive1 out first VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 0.63 uA/um, gm/ID 16 to 20, gm2 near 800 uS
xdrive2 out first VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ vdsat 0.07 to 0.1 V, saturated at 0.15 V
xdrive3 out first VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ its gate near 0.6 V leaves the nfet cascode 0.45 V
xdrive4 out first VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrive5 out first VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrive6 out first VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrive7 out first VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrive8 out first VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource1 out vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 50 uA, 25 V/us into 2 pF
xsource2 out vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource3 out vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource4 out vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource5 out vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource6 out vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource7 out vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource8 out vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compensation
xnull first zero VSS sky130_fd_pr__res_high_po_0p35 l=3  $ 3.6 to 4.5 kOhm, near 3/gm2 at every corner
xmiller zero out sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 0.97 pF: 60 degrees at ff_hot, 7 to 9 MHz, 14 V/us from the sinks
.ends buffer_amp

* FOLLOWER AND BUS PRECHARGE
.subckt output_buffer VDD VSS vbp in out pre vpre

* bias filter
* Noise of the shared bias branch reached the output through the eight source units. The RC
* corner near 400 kHz takes it out of the read band. Its 0.4 us time constant lets the
* sources reach full current within about 3 us of power-up, well inside the first frame.
xfilter1 vbp filter1 VSS sky130_fd_pr__res_high_po_0p35 l=50  $ about 200 kOhm in four pieces, gates only
xfilter2 filter1 filter2 VSS sky130_fd_pr__res_high_po_0p35 l=50
xfilter3 filter2 filter3 VSS sky130_fd_pr__res_high_po_0p35 l=50
xfilter4 filter3 vbp_filtered VSS sky130_fd_pr__res_high_po_0p35 l=50
xfilter_cap vbp_filtered VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF to VDD, the reference of the pfet gates

xamp VDD VSS vbp_filtered in out out buffer_amp

* precharge gate
xpren in pre vpre VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 0.3 V overdrive at vpre when slow and cold, 0.2 V at l=0.15
xprep in preb vpre VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ shortest lvt, cancels part of the injection
xinvn preb pre VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp preb pre VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends output_buffer
