* TWO-STAGE MILLER AMPLIFIER
.subckt buffer_amp VDD VSS vbp inp inn out

* tail, two bias units
xtail1 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy of the bias diode, 5 uA
xtail2 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA in all sets 15 V/us with Cc

* input pair, well on the common source
* A narrow pair keeps the gate-source drop high, so it stays saturated with the input at 0.15 V.
xin1 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gm/ID table: 1.25 uA/um, gm/ID 10.5 tt and 12 ss cold, gm 51 uS
xin2 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2 um2 of gate, under 6 fF on the bus

* mirror load
xload1 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ gm/ID table: 0.5 uA/um gives gm/gds 167, lvt only 87
xload2 first mirror VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ same unit as the drive, no systematic offset

* output stage, eight load units and eight bias units
* The drive is repeated rather than multiplied so that every unit draws its own mismatch.
xdrive1 out first VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ gm/ID 17 to 22 over the corners, gm2 690 to 860 uS
xdrive2 out first VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ vdsat 65 to 90 mV, still saturated at 0.15 V
xdrive3 out first VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrive4 out first VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrive5 out first VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrive6 out first VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrive7 out first VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrive8 out first VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource1 out vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 40 uA, 20 V/us into 2 pF
xsource2 out vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource3 out vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource4 out vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource5 out vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource6 out vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource7 out vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource8 out vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compensation
xnull first zero VSS sky130_fd_pr__res_high_po_0p35 l=4  $ 4.5 to 5.6 kOhm, three times 1/gm2 at every corner
xmiller zero out sky130_fd_pr__cap_mim_m3_1 w=18 l=18  $ 0.65 pF, gm1/Cc near 10 MHz
.ends buffer_amp

* FOLLOWER AND BUS PRECHARGE
.subckt output_buffer VDD VSS vbp in out pre vclamp
xamp VDD VSS vbp in out out buffer_amp

* precharge gate
xpren in pre vclamp VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 0.3 V overdrive at vclamp when slow and cold, 0.2 V at l=0.15
xprep in preb vclamp VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ shortest lvt, cancels part of the injection
xinvn preb pre VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp preb pre VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends output_buffer
