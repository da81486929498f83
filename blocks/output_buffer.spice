* TWO-STAGE MILLER AMPLIFIER
.subckt buffer_amp VDD VSS vbp inp inn out

* tail, two bias units
xtail1 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy of the bias diode, 5 uA
xtail2 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA in all sets 12 V/us with Cc

* input pair, well on the common source
* At L = 1 um the lvt threshold is higher than at 0.5 um, so the pair keeps the gate-source drop
* that holds it saturated at 0.15 V while running at a higher gm/ID.
xin1 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ gm/ID table: 0.31 uA/um, gm/ID 12.8 tt and 14.5 ss cold, gm 58 to 73 uS
xin2 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ gm/gds near 60 adds 7 dB of loop gain against L = 0.5 um

* degenerated mirror load
* The load sets most of the buffer noise. Source resistors cut its effective gm to about the
* pair's, and the lvt device more than gives back their drop, so the mirror sits below the
* standard-device level and the pair keeps its headroom at 0.15 V.
xload1 mirror mirror degen1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ gm/ID table: 0.5 uA/um, gm/ID 20 to 22, gm 88 to 106 uS
xload2 first mirror degen2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ same transistor as the drive unit
xdegen1 degen1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=3  $ 3.6 to 4.5 kOhm, gm R 0.3 to 0.45, 18 to 22 mV
xdegen2 degen2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=3

* output stage, eight load units and eight bias units
* The drive is repeated rather than multiplied so that every unit draws its own mismatch. Its gate
* sits one resistor drop below the mirror, which gives a systematic offset near -0.7 mV at every
* corner. It is common to the reference and quadrant slots and cancels in their difference.
xdrive1 out first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ gm/ID 18 to 22 over the corners, gm2 710 to 870 uS
xdrive2 out first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ vdsat near 60 mV, saturated at 0.15 V
xdrive3 out first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ lvt gm/gds 87 is enough with the degenerated first stage
xdrive4 out first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrive5 out first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrive6 out first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrive7 out first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrive8 out first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource1 out vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 40 uA, 20 V/us into 2 pF
xsource2 out vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource3 out vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource4 out vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource5 out vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource6 out vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource7 out vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource8 out vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compensation
xnull first zero VSS sky130_fd_pr__res_high_po_0p35 l=3  $ 3.6 to 4.5 kOhm, near 3/gm2 at every corner
xmiller zero out sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF, scaled with gm1 to keep 9.5 to 12 MHz
.ends buffer_amp

* FOLLOWER AND BUS PRECHARGE
.subckt output_buffer VDD VSS vbp in out pre vclamp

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
xpren in pre vclamp VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 0.3 V overdrive at vclamp when slow and cold, 0.2 V at l=0.15
xprep in preb vclamp VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ shortest lvt, cancels part of the injection
xinvn preb pre VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp preb pre VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends output_buffer
