warpquad noise: column and buffer noise spectra for the double-sampling estimate
* ngspice has no periodic noise analysis, so this is an estimate. The chain is frozen at one
* operating point (pixel in reset, clamp and sample closed, bus precharged to vclamp). The post
* script passes the column spectrum through the coupling ratio and the double sampling, the pin
* spectrum through the difference of the reference and quadrant samples, and adds the kT/C of
* every switch that opens.

* SUPPLY AND BIAS
vsupply VDD 0 {vdd}
vground VSS 0 0
ibench VDD ibias 5u

* CONTROLS
* Pixel held at its reset level (rstb low) so that pd has an operating point
vrstb rstb VSS 0
vgateb gateb VSS 0
vclamp_on clamp VSS {vdd}
vsample_on sample VSS {vdd}
vread_off read VSS 0
vpre_on pre VSS {vdd}

* CHAIN
xbias VDD VSS ibias vbn vcn vbp vclamp bias
xcore VDD VSS rstb gateb vbn vcn pd1 pd2 pd3 pd4 col1 col2 col3 col4 detector_core
xclamp1 VDD VSS col1 vclamp clamp sample read bus cds_clamp
xclamp2 VDD VSS col2 vclamp clamp sample read bus cds_clamp
xclamp3 VDD VSS col3 vclamp clamp sample read bus cds_clamp
xclamp4 VDD VSS col4 vclamp clamp sample read bus cds_clamp
xbuffer VDD VSS vbp bus out pre vclamp output_buffer
ccol1 col1 VSS 20f
cbus bus VSS 15f
cpin out VSS 2p

.control
noise v(col1) vsupply dec 20 1 1g
setplot noise1
wrdata column_noise onoise_spectrum
noise v(out) vsupply dec 20 1 1g
setplot noise3
wrdata buffer_noise onoise_spectrum
.endc
.end
