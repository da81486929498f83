vclamp reference buffer loop gain
.include $ROOT/blocks/cds_clamp.spice

* SUPPLY AND BIAS
vsupply VDD 0 {vdd}
ibench VDD ibias 5u

* BUFFER UNDER TEST
* The loop is broken by voltage injection between the output and the sense input, whose gate is
* far higher in impedance than the output, so the ratio is the loop gain.
xbias VDD 0 ibias VDD VDD VDD vbn vcn vbp vclamp vpre vfloor fed bias
vinject fed vclamp dc 0 ac 1

* CLAMP LOADS
* Clamp and sample closed, as from cycle 24 to t_R, so every capacitor hangs on vclamp.
* Each column is its settled pixel follower, about 10 kOhm at the reset level.
vcolumn column_src 0 0.85
rcol1 column_src col1 10k
rcol2 column_src col2 10k
rcol3 column_src col3 10k
rcol4 column_src col4 10k
xclamp1 VDD 0 col1 vclamp 0 VDD VDD 0 bus cds_clamp
xclamp2 VDD 0 col2 vclamp 0 VDD VDD 0 bus cds_clamp
xclamp3 VDD 0 col3 vclamp 0 VDD VDD 0 bus cds_clamp
xclamp4 VDD 0 col4 vclamp 0 VDD VDD 0 bus cds_clamp
cbus bus 0 40f

* LOOP GAIN
.control
ac dec 100 10 1g
let loop = -v(vclamp)/v(fed)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase at=ugf_hz
meas ac a0_db find loop_db at=10
let pm = 180 + phase_at_ugf
echo "pm_deg = $&pm"
echo "ugf_hz = $&ugf_hz"
echo "a0_db = $&a0_db"
.endc

.end
