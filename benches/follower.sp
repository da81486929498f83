output buffer follower error over the clamp range, dc, into the pin load
.include $ROOT/blocks/bias.spice
* The input is driven through 10 kOhm with the precharge gate open, as in a read slot. The sweep
* runs from 0.15 V up to the corner's own vclamp, which an operating point of the bias block
* gives first. post/follower.py takes the error span and the pair and tail voltages at both ends.

* SUPPLY AND BIAS
vsupply vdd_src 0 {vdd}
rsupply vdd_src VDD 0.5
vground VSS 0 0
ibench VDD ibias 5u
* sample held high, so the precharge hold follows vclamp as it does outside a read-out
vsample_on sample_source VSS {vdd}
rsample sample_source sample 1k
vgateb_off gateb_source VSS 0
rgateb gateb_source gateb 1k
xbias VDD VSS ibias clamp sample gateb vbn vcn vbp vclamp vpre vfloor vclamp bias

* CONTROLS
* clamp and pre held off
vclamp_off clamp_source 0 0
rclamp clamp_source clamp 1k
vpre pre_source 0 0
rpre pre_source pre 1k

* INPUT
vin in_source 0 0.15
rin in_source in 10k
cin in VSS 1p

* BUFFER AND PIN LOAD
xbuffer VDD VSS vbp in out pre vpre output_buffer
cpin out VSS 2p
cwire out VSS 0.1p

.control
op
let top = v(vclamp)
echo "vclamp_v = $&top"
dc vin 0.15 $&top 2m
let error = v(out) - v(in)
let pair1_vsd = v(xbuffer.xamp.tail) - v(xbuffer.xamp.fold1)
let pair2_vsd = v(xbuffer.xamp.tail) - v(xbuffer.xamp.fold2)
let tail_vsd = v(VDD) - v(xbuffer.xamp.tail)
wrdata follower_out v(in) error pair1_vsd pair2_vsd tail_vsd
.endc

.end
