warpquad model: output buffer as a follower into the pin load, DC transfer over the clamp output range
* The bus is driven through 10 kOhm with the precharge gate open, as in a read slot, from 0.1 V to
* 50 mV above the top of the clamp range (vclamp, 0.37 VDD).

* SUPPLY AND BIAS
vsupply vdd_src 0 {vdd}
rsupply vdd_src VDD 0.5
vground VSS 0 0
ibench VDD ibias 5u
xbias VDD VSS ibias clamp vbn vcn vbp vclamp vfloor vclamp bias

* CONTROLS
vclamp_control clamp_source 0 0
vpre pre_source 0 0
rclamp clamp_source clamp_in 1k
rpre pre_source pre_in 1k
xdrive_clamp clamp_in VSS VSS VDD VDD clamp sky130_fd_sc_hd__buf_4
xdrive_pre pre_in VSS VSS VDD VDD pre sky130_fd_sc_hd__buf_2

* BUS DRIVE
vin in_source 0 {0.37*vdd}
rin in_source bus 10k
cbus bus VSS 15f

* BUFFER AND PIN LOAD
xbuffer VDD VSS vbp bus out pre vclamp output_buffer
cpin out VSS 2p

.dc vin 0.1 {0.37*vdd+0.05} 5m

.control
run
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
