output buffer settling on the bus, both directions, through the real clamp and read gates

.param coltop=0.85
.param colstep=0.486
.options reltol=1e-5 vntol=1e-8 abstol=1e-14

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibench vdd ibias 5u
xbias vdd 0 ibias clamp sample gateb vbn vcn vbp vclamp vpre vfloor vclamp bias

* COLUMNS
* The 10 kOhm source stands for the pixel follower. Column 1 falls after the clamp releases, so
* its hold capacitor ends below vclamp while column 2 keeps its own at vclamp.
vcol1 col1_source 0 pwl(0 {coltop} 1100n {coltop} 1120n {coltop-colstep})
rcol1 col1_source col1 10k
vcol2 col2_source 0 {coltop}
rcol2 col2_source col2 10k

* The other two clamps on the bus, as on chip, hold levels inside the range with their read gates
* off.
vcol3 col3_source 0 pwl(0 {coltop} 1100n {coltop} 1120n {coltop-colstep/2})
rcol3 col3_source col3 10k
vcol4 col4_source 0 pwl(0 {coltop} 1100n {coltop} 1120n {coltop-colstep/4})
rcol4 col4_source col4 10k

* CONTROLS
* Every control passes a standard-cell buffer, so the switches see real edges. Each slot is the
* sequencer's two cycles of precharge and then a read, but the read holds its level for 1.2 us,
* far past the 200 ns slot, so that the final value and the last exit from the band are taken
* well after any slow tail. The low level is read first (falling step from its read edge), then
* the bus is precharged and the high level read (rising step from the precharge edge).
.param t_fall=1700n t_rise=2900n t_hold=1200n
vclamp_in clamp_source 0 pwl(0 {vdd} 1000n {vdd} 1000.3n 0)
vsample_in sample_source 0 pwl(0 {vdd} 1500n {vdd} 1500.3n 0)
vpre_in pre_source 0 pwl(0 {vdd} 1000n {vdd} 1000.3n 0
+ {t_fall-100n} 0 {t_fall-99.7n} {vdd} {t_fall} {vdd} {t_fall+0.3n} 0
+ {t_rise} 0 {t_rise+0.3n} {vdd} {t_rise+100n} {vdd} {t_rise+100.3n} 0)
vread1_in read1_source 0 pwl(0 0 {t_fall} 0 {t_fall+0.3n} {vdd} {t_rise} {vdd} {t_rise+0.3n} 0)
vread2_in read2_source 0 pwl(0 0 {t_rise+100n} 0 {t_rise+100.3n} {vdd} {t_rise+t_hold} {vdd} {t_rise+t_hold+0.3n} 0)
vgateb_in gateb_source 0 0
rclamp_in clamp_source clamp_a 1k
rgateb_in gateb_source gateb_a 1k
rsample_in sample_source sample_a 1k
rpre_in pre_source pre_a 1k
rread1_in read1_source read1_a 1k
rread2_in read2_source read2_a 1k
vread_off_in read_off_source 0 0
rread_off_in read_off_source read_off_a 1k
xclamp_drv clamp_a 0 0 vdd vdd clamp sky130_fd_sc_hd__buf_2
xgateb_drv gateb_a 0 0 vdd vdd gateb sky130_fd_sc_hd__buf_2
xsample_drv sample_a 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xpre_drv pre_a 0 0 vdd vdd pre sky130_fd_sc_hd__buf_2
xread1_drv read1_a 0 0 vdd vdd read1 sky130_fd_sc_hd__buf_2
xread2_drv read2_a 0 0 vdd vdd read2 sky130_fd_sc_hd__buf_2
xread_off_drv read_off_a 0 0 vdd vdd read_off sky130_fd_sc_hd__buf_2

* BUS AND BUFFER
xclamp1 vdd 0 col1 vclamp 0 clamp sample read1 bus cds_clamp
xclamp2 vdd 0 col2 vclamp 0 clamp sample read2 bus cds_clamp
xclamp3 vdd 0 col3 vclamp 0 clamp sample read_off bus cds_clamp
xclamp4 vdd 0 col4 vclamp 0 clamp sample read_off bus cds_clamp
xbuffer vdd 0 vbp bus out pre vpre output_buffer
cbus bus 0 15f
cpin out 0 2p
cwire out 0 30f

* The waveform goes to post/settle.py, which finds the last exit from the band after each edge.
.control
save v(out)
tran 0.1n 4200n 0 0.5n
wrdata settle_out v(out)
.endc

.end
