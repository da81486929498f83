output buffer loop gain in follower connection, at 0.15 V and at vclamp

.param vtop={0.37*vdd}
.param vbottom=0.15

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vbp 0 5u
xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BOTTOM OF THE RANGE
* The input sees its held level through the read gate onto the 1 pF hold capacitor.
vlow held_low 0 {vbottom}
rlow held_low in_low 10k
chold_low in_low 0 1p
xamp_low vdd 0 vbp in_low fb_low out_low buffer_amp
lbreak_low out_low fb_low 1e9
cbreak_low fb_low drive_low 1
vtest_low drive_low 0 dc 0 ac 1
cpin_low out_low 0 2p
cwire_low out_low 0 0.1p

* CLOSED FOLLOWER
* The cell is instanced whole as well, because only that loads buffer_amp from its file.
vpre pre_source 0 0
rpre pre_source pre_follower 1k
vref ref_source 0 {vtop}
rref ref_source ref_follower 1k
xfollower vdd 0 vbp in_high out_follower pre_follower ref_follower output_buffer
cpin_follower out_follower 0 2p

* TOP OF THE RANGE
vhigh held_high 0 {vtop}
rhigh held_high in_high 10k
chold_high in_high 0 1p
xamp_high vdd 0 vbp in_high fb_high out_high buffer_amp
lbreak_high out_high fb_high 1e9
cbreak_high fb_high drive_high 1
vtest_high drive_high 0 dc 0 ac 1
cpin_high out_high 0 2p
cwire_high out_high 0 0.1p

.control
ac dec 50 1 1g

* LOOP GAIN
let loop_low = -v(out_low)/v(fb_low)
let loop_high = -v(out_high)/v(fb_high)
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
echo "ugf_mhz = $&ugf_low_mhz"
echo "ugf_mhz = $&ugf_high_mhz"
.endc

.end
