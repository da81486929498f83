output buffer loop gain as a closed unity follower, at 0.15 V and at vclamp
.include $ROOT/blocks/bias.spice

.param vbottom=0.15

* SUPPLY AND BIAS
* The top of the range is the bias block's own vclamp, which sits 5 to 60 mV above 0.37 VDD by
* what its follower leaves.
vsupply vdd 0 {vdd}
ibench vdd ibias 5u
vclamp_off clamp_source 0 0
rclamp clamp_source clamp 1k
* sample held high, so the precharge hold follows vclamp as it does outside a read-out
vsample_on sample_source 0 {vdd}
rsample sample_source sample 1k
vgateb_off gateb_source 0 0
rgateb gateb_source gateb 1k
xbias vdd 0 ibias clamp sample gateb vbn vcn vbp vclamp vpre vfloor vclamp bias

* BOTTOM OF THE RANGE
* The input sees its held level through the read gate onto the 1 pF hold capacitor.
ibias_low vbp_low 0 5u
xdiode_low vbp_low vbp_low vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vlow held_low 0 dc {vbottom} ac 1
rlow held_low in_low 10k
chold_low in_low 0 1p
vpre_low pre_source_low 0 0
rpre_low pre_source_low pre_low 1k
xbuffer_low vdd 0 vbp_low in_low out_low pre_low vpre output_buffer
cpin_low out_low 0 2p
cwire_low out_low 0 0.1p

* TOP OF THE RANGE
ibias_high vbp_high 0 5u
xdiode_high vbp_high vbp_high vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vhigh held_high vclamp dc 0 ac 1
rhigh held_high in_high 10k
chold_high in_high 0 1p
vpre_high pre_source_high 0 0
rpre_high pre_source_high pre_high 1k
xbuffer_high vdd 0 vbp_high in_high out_high pre_high vpre output_buffer
cpin_high out_high 0 2p
cwire_high out_high 0 0.1p

.control
ac dec 50 1 1g

* LOOP GAIN
* The follower feeds its whole output back, so the closed-loop ratio H taken at the cell's own
* input gives the loop gain as H/(1 - H). That holds for an amplifier that answers to the input
* difference alone. Near 0.15 V the pair's common-mode gain enters H as well, so dc_gain_db at
* the bottom of the range is not the open-loop gain.
let closed_low = v(out_low)/v(in_low)
let closed_high = v(out_high)/v(in_high)
let loop_low = closed_low/(1 - closed_low)
let loop_high = closed_high/(1 - closed_high)
let mag_low = db(loop_low)
let mag_high = db(loop_high)
let phase_low = 180/pi*cph(loop_low)
let phase_high = 180/pi*cph(loop_high)
meas ac ugf_low when mag_low=0
meas ac ugf_high when mag_high=0
meas ac cross_low find phase_low when mag_low=0
meas ac cross_high find phase_high when mag_high=0

* FIGURES
let pm_low = 180 + cross_low
let pm_high = 180 + cross_high
let gain_low = mag_low[0]
let gain_high = mag_high[0]
let ugf_low_mhz = ugf_low/1e6
let ugf_high_mhz = ugf_high/1e6
echo "pm_deg = $&pm_low"
echo "pm_deg = $&pm_high"
echo "dc_gain_db = $&gain_low"
echo "dc_gain_db = $&gain_high"
echo "dc_gain_low_db = $&gain_low"
echo "dc_gain_high_db = $&gain_high"
echo "ugf_mhz = $&ugf_low_mhz"
echo "ugf_mhz = $&ugf_high_mhz"
.endc

.end
