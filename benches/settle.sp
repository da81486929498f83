output buffer settling on the bus, both directions, through the real clamp and read gates

.param coltop=0.85
.param colstep=0.486
.options reltol=1e-5 vntol=1e-8 abstol=1e-14

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibench vdd ibias 5u
xbias vdd 0 ibias clamp vbn vcn vbp vclamp vfloor vclamp bias

* COLUMNS
* The 10 kOhm source stands for the pixel follower. Column 1 falls after the clamp releases, so
* its hold capacitor ends below vclamp while column 2 keeps its own at vclamp.
vcol1 col1_source 0 pwl(0 {coltop} 1100n {coltop} 1120n {coltop-colstep})
rcol1 col1_source col1 10k
vcol2 col2_source 0 {coltop}
rcol2 col2_source col2 10k

* CONTROLS
* Every control passes a standard-cell buffer, so the switches see real edges.
vclamp_in clamp_source 0 pwl(0 {vdd} 1000n {vdd} 1000.3n 0)
vsample_in sample_source 0 pwl(0 {vdd} 1500n {vdd} 1500.3n 0)
* Two cycles of precharge and four of read in each slot, as the sequencer gives them
vpre_in pre_source 0 pwl(0 {vdd} 1000n {vdd} 1000.3n 0
+ 1600n 0 1600.3n {vdd} 1700n {vdd} 1700.3n 0
+ 1900n 0 1900.3n {vdd} 2000n {vdd} 2000.3n 0
+ 2200n 0 2200.3n {vdd} 2300n {vdd} 2300.3n 0)
vread1_in read1_source 0 pwl(0 0
+ 1700n 0 1700.3n {vdd} 1900n {vdd} 1900.3n 0
+ 2300n 0 2300.3n {vdd} 2500n {vdd} 2500.3n 0)
vread2_in read2_source 0 pwl(0 0 2000n 0 2000.3n {vdd} 2200n {vdd} 2200.3n 0)
rclamp_in clamp_source clamp_a 1k
rsample_in sample_source sample_a 1k
rpre_in pre_source pre_a 1k
rread1_in read1_source read1_a 1k
rread2_in read2_source read2_a 1k
xclamp_drv clamp_a 0 0 vdd vdd clamp sky130_fd_sc_hd__buf_2
xsample_drv sample_a 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xpre_drv pre_a 0 0 vdd vdd pre sky130_fd_sc_hd__buf_2
xread1_drv read1_a 0 0 vdd vdd read1 sky130_fd_sc_hd__buf_2
xread2_drv read2_a 0 0 vdd vdd read2 sky130_fd_sc_hd__buf_2

* BUS AND BUFFER
xclamp1 vdd 0 col1 vclamp 0 clamp sample read1 bus cds_clamp
xclamp2 vdd 0 col2 vclamp 0 clamp sample read2 bus cds_clamp
xbuffer vdd 0 vbp bus out pre vclamp output_buffer
cbus bus 0 15f
cpin out 0 2p
cwire out 0 30f

.control
tran 0.1n 2500n

* RISING STEP, FROM THE PRECHARGE BEFORE THE HIGH READ
meas tran rise_start find v(out) at=1900n
meas tran rise_final find v(out) at=2199.5n
let rise_error = abs(v(out) - rise_final)
meas tran rise_last when rise_error=0.4m cross=last from=1900n to=2199.5n

* FALLING STEP, FROM THE READ EDGE OF THE LOW LEVEL
meas tran fall_start find v(out) at=2300n
meas tran fall_final find v(out) at=2499.5n
let fall_error = abs(v(out) - fall_final)
meas tran fall_last when fall_error=0.4m cross=last from=2300n to=2499.5n

* FIGURES
let rise_ns = (rise_last - 1900e-9)*1e9
let fall_ns = (fall_last - 2300e-9)*1e9
let rise_mv = abs(rise_final - rise_start)*1e3
let fall_mv = abs(fall_start - fall_final)*1e3
echo "settle_ns = $&rise_ns"
echo "settle_ns = $&fall_ns"
echo "step_mv = $&rise_mv"
echo "step_mv = $&fall_mv"
.endc

.end
