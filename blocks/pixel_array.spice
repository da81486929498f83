.subckt pixel_array VDD VSS rstb gateb vfloor pd1 pd2 pd3 pd4 col1 col2 col3 col4

* QUADRANT 1
* long reset channel keeps hot off-state leakage well below the dark current
xreset1 pd1 rstb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate in the drain costs no column headroom
xgate1 drain1 gateb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt W/L 20/1 from the pixel model, column top 0.95 V at ss_cold keeps full scale 60 mV above the sink knee
xfollow1 drain1 pd1 col1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* floors for light past full scale, off over the linear swing, the photodiode's wide enough for 41 uA
xfloor_pd1 VDD vfloor pd1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfloor_col1 drain1 vfloor col1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* photodiode, 64 n-well to substrate junctions
xdiode1_1 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_2 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_3 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_4 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_5 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_6 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_7 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_8 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_9 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_10 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_11 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_12 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_13 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_14 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_15 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_16 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_17 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_18 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_19 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_20 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_21 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_22 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_23 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_24 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_25 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_26 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_27 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_28 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_29 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_30 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_31 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_32 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_33 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_34 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_35 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_36 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_37 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_38 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_39 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_40 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_41 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_42 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_43 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_44 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_45 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_46 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_47 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_48 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_49 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_50 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_51 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_52 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_53 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_54 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_55 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_56 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_57 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_58 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_59 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_60 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_61 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_62 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_63 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode1_64 VSS pd1 pd1 sky130_fd_pr__pnp_05v5_W0p68L0p68

* QUADRANT 2
* long reset channel keeps hot off-state leakage well below the dark current
xreset2 pd2 rstb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate in the drain costs no column headroom
xgate2 drain2 gateb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt W/L 20/1 from the pixel model, column top 0.95 V at ss_cold keeps full scale 60 mV above the sink knee
xfollow2 drain2 pd2 col2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* floors for light past full scale, off over the linear swing, the photodiode's wide enough for 41 uA
xfloor_pd2 VDD vfloor pd2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfloor_col2 drain2 vfloor col2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* photodiode, 64 n-well to substrate junctions
xdiode2_1 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_2 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_3 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_4 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_5 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_6 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_7 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_8 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_9 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_10 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_11 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_12 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_13 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_14 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_15 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_16 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_17 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_18 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_19 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_20 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_21 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_22 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_23 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_24 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_25 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_26 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_27 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_28 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_29 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_30 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_31 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_32 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_33 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_34 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_35 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_36 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_37 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_38 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_39 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_40 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_41 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_42 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_43 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_44 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_45 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_46 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_47 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_48 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_49 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_50 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_51 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_52 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_53 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_54 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_55 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_56 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_57 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_58 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_59 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_60 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_61 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_62 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_63 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode2_64 VSS pd2 pd2 sky130_fd_pr__pnp_05v5_W0p68L0p68

* QUADRANT 3
* long reset channel keeps hot off-state leakage well below the dark current
xreset3 pd3 rstb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate in the drain costs no column headroom
xgate3 drain3 gateb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt W/L 20/1 from the pixel model, column top 0.95 V at ss_cold keeps full scale 60 mV above the sink knee
xfollow3 drain3 pd3 col3 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* floors for light past full scale, off over the linear swing, the photodiode's wide enough for 41 uA
xfloor_pd3 VDD vfloor pd3 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfloor_col3 drain3 vfloor col3 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* photodiode, 64 n-well to substrate junctions
xdiode3_1 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_2 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_3 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_4 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_5 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_6 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_7 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_8 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_9 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_10 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_11 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_12 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_13 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_14 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_15 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_16 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_17 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_18 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_19 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_20 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_21 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_22 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_23 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_24 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_25 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_26 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_27 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_28 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_29 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_30 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_31 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_32 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_33 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_34 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_35 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_36 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_37 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_38 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_39 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_40 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_41 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_42 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_43 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_44 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_45 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_46 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_47 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_48 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_49 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_50 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_51 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_52 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_53 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_54 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_55 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_56 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_57 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_58 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_59 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_60 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_61 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_62 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_63 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode3_64 VSS pd3 pd3 sky130_fd_pr__pnp_05v5_W0p68L0p68

* QUADRANT 4
* long reset channel keeps hot off-state leakage well below the dark current
xreset4 pd4 rstb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate in the drain costs no column headroom
xgate4 drain4 gateb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt W/L 20/1 from the pixel model, column top 0.95 V at ss_cold keeps full scale 60 mV above the sink knee
xfollow4 drain4 pd4 col4 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* floors for light past full scale, off over the linear swing, the photodiode's wide enough for 41 uA
xfloor_pd4 VDD vfloor pd4 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfloor_col4 drain4 vfloor col4 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* photodiode, 64 n-well to substrate junctions
xdiode4_1 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_2 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_3 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_4 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_5 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_6 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_7 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_8 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_9 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_10 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_11 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_12 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_13 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_14 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_15 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_16 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_17 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_18 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_19 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_20 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_21 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_22 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_23 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_24 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_25 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_26 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_27 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_28 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_29 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_30 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_31 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_32 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_33 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_34 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_35 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_36 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_37 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_38 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_39 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_40 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_41 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_42 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_43 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_44 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_45 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_46 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_47 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_48 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_49 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_50 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_51 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_52 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_53 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_54 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_55 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_56 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_57 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_58 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_59 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_60 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_61 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_62 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_63 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68
xdiode4_64 VSS pd4 pd4 sky130_fd_pr__pnp_05v5_W0p68L0p68

.ends pixel_array
