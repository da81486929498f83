.subckt cds_clamp VDD VSS col vclamp rstb clamp sample read bus

* CONTROL INVERTERS
xclamp_invn clamp_b clamp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives two small gates
xclamp_invp clamp_b clamp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet for a symmetric edge
xsample_invn sample_b sample VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xsample_invp sample_b sample VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; symmetric edge
xread_invn read_b read VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xread_invp read_b read VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; symmetric edge

* CLAMP SWITCH
* L is 0.35 um because the lvt threshold at minimum length rises by 0.1 V at small vds,
* which leaves only 0.2 V of overdrive at vclamp at 1.62 V and -20 C. At 0.35 um it is 0.31 V.
xclamp_n x clamp vcr VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 2.5 kOhm, keeps the release draw lag small
xclamp_p x clamp_b vcr VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches nfet overlap, cancels feedthrough

* SAMPLE SWITCH
xsample_n x sample h VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 5 kOhm into Ch, settles in 5 ns
xsample_p x sample_b h VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; overlap match

* READ SWITCH
xread_n h read bus VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width, bus capacitance budget
xread_p h read_b bus VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width

* COUPLING CAPACITOR
* Cc and Ch are built from one 1 pF unit so that their ratio tracks.
xcc1 x col sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xcc2 x col sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcc3 x col sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcc4 x col sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcc5 x col sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcc6 x col sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* HOLD CAPACITOR
xch h VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; one unit

* FEED GATE
* The feed opens from release to t_R (rstb and clamp both high). The charge that a bright column
* draws through the clamp in those 100 ns then stays on this quadrant's own Cr, and no other
* quadrant's reference moves with it. vcr refills from vclamp after t_R.
xfeed_nand_n1 feed rstb feed_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum NAND
xfeed_nand_n2 feed_mid clamp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfeed_nand_p1 feed rstb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfeed_nand_p2 feed clamp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfeed_invn feed_b feed VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xfeed_invp feed_b feed VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; symmetric edge
* On the vclamp side of the resistor, so its charge injection reaches vcr only through the feed
xfeed_n vclamp feed feed_node VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 1.5 kOhm, small against the feed
xfeed_p vclamp feed_b feed_node VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCE CAPACITOR AND FEED
* The clamp hands back the charge of its X node and hold capacitor when it closes at cycle 6,
* so vcr must settle again within the 2.2 us before t_R. 15 kOhm into 17 pF gives 0.26 us.
xrfeed feed_node vcr VSS sky130_fd_pr__res_high_po_0p35 l=15 ; 15.9 kOhm at 27 C
xcr1 vcr VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; ten units, 10 pF
xcr2 vcr VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcr3 vcr VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcr4 vcr VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcr5 vcr VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcr6 vcr VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcr7 vcr VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcr8 vcr VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcr9 vcr VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcr10 vcr VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends cds_clamp
