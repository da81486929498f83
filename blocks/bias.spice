.subckt bias VDD VSS ibias clamp sample gateb vbn vcn vbp vclamp vpre vfloor vsense

* MASTER SINK
* A replica of the column sink takes the bench current. The lower gate is tied to the
* cascode drain, so the lower device sits at the same drain voltage as in the columns.
xmaster_low master_mid ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; column unit
xmaster_cas ibias vcn master_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; column unit

* VBN FILTER
xrvbn ibias vbn VSS sky130_fd_pr__res_high_po_0p35 l=100 ; 100 kOhm, no DC current
xcvbn vbn VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF, corner near 1.6 MHz

* VBP BRANCH
* No cascode here because vbp falls to 0.3 V at 1.62 V and -20 C.
xvbp_sink vbp vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; column unit, 5 uA
xvbp_diode vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; buffer source unit

* VCN BRANCH
* The triode device under the half-width cascode replica holds the lower sink's drain
* near 0.18 V, which gives the most sink current at the bottom of the column swing.
xvcn_source vcn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half unit, 2.5 uA
xvcn_diode vcn vcn vcn_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode replica at half current
xvcn_triode vcn_mid vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; swept 0.8 to 3 um
xcvcn vcn VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF against column kicks

* VCLAMP DIVIDER
* Ten bottom and seventeen top units of one resistor give 0.370 VDD at about 5 uA.
xrdiv1 VSS div1 VSS sky130_fd_pr__res_high_po_0p35 l=13 ; 13 kOhm unit
xrdiv2 div1 div2 VSS sky130_fd_pr__res_high_po_0p35 l=13
xrdiv3 div2 div3 VSS sky130_fd_pr__res_high_po_0p35 l=13
xrdiv4 div3 div4 VSS sky130_fd_pr__res_high_po_0p35 l=13
xrdiv5 div4 div5 VSS sky130_fd_pr__res_high_po_0p35 l=13
xrdiv6 div5 div6 VSS sky130_fd_pr__res_high_po_0p35 l=13
xrdiv7 div6 div7 VSS sky130_fd_pr__res_high_po_0p35 l=13
xrdiv8 div7 div8 VSS sky130_fd_pr__res_high_po_0p35 l=13
xrdiv9 div8 div9 VSS sky130_fd_pr__res_high_po_0p35 l=13
xrdiv10 div9 vdiv VSS sky130_fd_pr__res_high_po_0p35 l=13
xrdiv11 vdiv div11 VSS sky130_fd_pr__res_high_po_0p35 l=13
xrdiv12 div11 div12 VSS sky130_fd_pr__res_high_po_0p35 l=13
xrdiv13 div12 div13 VSS sky130_fd_pr__res_high_po_0p35 l=13
xrdiv14 div13 div14 VSS sky130_fd_pr__res_high_po_0p35 l=13
xrdiv15 div14 div15 VSS sky130_fd_pr__res_high_po_0p35 l=13
xrdiv16 div15 div16 VSS sky130_fd_pr__res_high_po_0p35 l=13
xrdiv17 div16 div17 VSS sky130_fd_pr__res_high_po_0p35 l=13
xrdiv18 div17 div18 VSS sky130_fd_pr__res_high_po_0p35 l=13
xrdiv19 div18 div19 VSS sky130_fd_pr__res_high_po_0p35 l=13
xrdiv20 div19 div20 VSS sky130_fd_pr__res_high_po_0p35 l=13
xrdiv21 div20 div21 VSS sky130_fd_pr__res_high_po_0p35 l=13
xrdiv22 div21 div22 VSS sky130_fd_pr__res_high_po_0p35 l=13
xrdiv23 div22 div23 VSS sky130_fd_pr__res_high_po_0p35 l=13
xrdiv24 div23 div24 VSS sky130_fd_pr__res_high_po_0p35 l=13
xrdiv25 div24 div25 VSS sky130_fd_pr__res_high_po_0p35 l=13
xrdiv26 div25 div26 VSS sky130_fd_pr__res_high_po_0p35 l=13
xrdiv27 div26 VDD VSS sky130_fd_pr__res_high_po_0p35 l=13
xcdiv1 vdiv VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 2 pF in all, filters divider noise
xcdiv2 vdiv VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* FLOOR BIAS
* While clamp is on, vfloor sits at the 25th tap of 27 (0.93 VDD), so a column can fall no more
* than about 0.1 V below its reset level before t_R however bright its quadrant: the reference is
* never eclipsed. From t_R on it sits at 13.75 of 27 (0.51 VDD), the floor that keeps col, X and
* H above VSS and still leaves more than a full-scale step below the high level at 1.62 V, slow,
* -20 C. The taps have a divider of their own, because a column leaving its floor throws the
* floor device's gate charge onto the low tap, and through the vclamp divider that reached the
* reference slot.
xrfloor1 VSS floor1 VSS sky130_fd_pr__res_high_po_0p35 l=130 ; units of 26 um, 27 in all, 2.5 uA at 1.8 V
xrfloor2 floor1 floor2 VSS sky130_fd_pr__res_high_po_0p35 l=130
xrfloor3 floor2 floor_low VSS sky130_fd_pr__res_high_po_0p35 l=97.5 ; 13.75 units from VSS
xrfloor4 floor_low floor3 VSS sky130_fd_pr__res_high_po_0p35 l=146.25
xrfloor5 floor3 floor_high VSS sky130_fd_pr__res_high_po_0p35 l=146.25 ; 25 units from VSS
xrfloor6 floor_high VDD VSS sky130_fd_pr__res_high_po_0p35 l=52
xfloor_invn clamp_b clamp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xfloor_invp clamp_b clamp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; symmetric edge
xhigh_n floor_high clamp vfloor VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; gates only, 10 ns into 0.5 pF
xhigh_p floor_high clamp_b vfloor VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; carries the high tap
xlow_n floor_low clamp_b vfloor VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_p floor_low clamp vfloor VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* The taps take the gate charge of every switch-over, so they are decoupled well above the gates
xcfloor_high1 floor_high VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 2 pF
xcfloor_high2 floor_high VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcfloor_low1 floor_low VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 2 pF
xcfloor_low2 floor_low VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* VCLAMP BUFFER
* The follower senses vclamp on its own port, which the top ties to vclamp at the clamps. The loop
* can then be opened outside the drawn block, in series with a gate.
xota VDD VSS vbp vdiv vsense vclamp vref_ota

* PRECHARGE LEVEL
* The bus is precharged from vpre. It holds vclamp from t_S until the next frame's read-out has
* ended and tracks it at every other time, idle (gateb high) included, so the pin never shows a
* stale level. Light on pixels in reset moves vclamp through the re-closed clamps during the
* read-out, and the held level keeps that out of every slot. Each slot's precharge returns the
* bus share of the previous slot's level to the hold, so its size sets the step that one quadrant
* leaves on the next.
xtrack_n1 track_b sample VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum NOR
xtrack_n2 track_b gateb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack_p1 track_mid sample VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrack_p2 track_b gateb track_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrack_invn track track_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xtrack_invp track track_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; symmetric edge
xhold_n vclamp track vpre VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 5 kOhm when slow and cold, tracks in 0.1 us
xhold_p vclamp track_b vpre VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; off near 0.6 V at 1.62 V, halves the injection
xchold vpre VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100 ; 20 pF, 80 fF of bus at 0.4 V moves it 1.6 mV

.ends bias

.subckt vref_ota VDD VSS vbias inp inn out

* TAIL
xtail1 tail vbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four buffer units, 20 uA
xtail2 tail vbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail3 tail vbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail4 tail vbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT PAIR
* Low-threshold devices with the well on the tail keep the tail in saturation with the input at 0.6 V and VDD at 1.62 V.
* The follower's output resistance of 1/gm sets how fast vclamp sheds the charge that the four
* clamps return at cycle 24, because all 88 pF of reference and decoupling hang on it.
xinp fold inp tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; gm/ID 14 at 0.25 uA/um in the tables, gm near 140 uS
xinn out inn tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* MIRROR LOAD
xload_d fold fold VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long for output resistance, 10 uA
xload_o out fold VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DECOUPLING
xcdec out VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100 ; 20 pF, sets the dominant pole

.ends vref_ota
