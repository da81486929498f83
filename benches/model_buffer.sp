warpquad model: output buffer as a follower into the pin load, DC transfer over the clamp output range
* The bus is driven through 10 kOhm with the precharge gate open, as in a read slot. The sweep
* runs from sweep_bottom up to sweep_over above the corner's own vclamp, which an operating point
* gives first: vclamp is the top of the clamp range, and it sits above 0.37 VDD by what the bias
* block's follower leaves (0.662 V, 0.41 VDD, at fs_hot).

* SWEEP RANGE
.param sweep_bottom=0.1 sweep_over=0.05 sweep_step=5m
.csparam sweep_bottom={sweep_bottom}
.csparam sweep_over={sweep_over}
.csparam sweep_step={sweep_step}

* SUPPLY AND BIAS
vsupply vdd_src 0 {vdd}
rsupply vdd_src VDD 0.5
vground VSS 0 0
ibench VDD ibias 5u
xbias VDD VSS ibias clamp sample gateb vbn vcn vbp vclamp vpre vfloor vclamp bias

* CONTROLS
vclamp_control clamp_source 0 0
vpre pre_source 0 0
vsample_control sample_source 0 0
vgateb gateb_source 0 {vdd}
rclamp clamp_source clamp_in 1k
rpre pre_source pre_in 1k
rsample sample_source sample_in 1k
rgateb gateb_source gateb_in 1k
xdrive_clamp clamp_in VSS VSS VDD VDD clamp sky130_fd_sc_hd__buf_4
xdrive_pre pre_in VSS VSS VDD VDD pre sky130_fd_sc_hd__buf_2
xdrive_sample sample_in VSS VSS VDD VDD sample sky130_fd_sc_hd__buf_4
xdrive_gateb gateb_in VSS VSS VDD VDD gateb sky130_fd_sc_hd__buf_4

* BUS DRIVE
vin in_source 0 {0.37*vdd}
rin in_source bus 10k
cbus bus VSS 15f

* BUFFER AND PIN LOAD
xbuffer VDD VSS vbp bus out pre vpre output_buffer
cpin out VSS 2p

.control
op
let reference = v(vclamp)
let top = reference + sweep_over
echo "buffer_vclamp = $&reference"
dc vin $&sweep_bottom $&top $&sweep_step
let input = v(bus)
let output = v(out)
let points = length(input)
echo "buffer_points = $&points"
let index = 0
while index < points
  let level = input[index]
  let pin = output[index]
  echo "buffer_in$&index = $&level"
  echo "buffer_out$&index = $&pin"
  let index = index + 1
end
.endc
.end
