warpquad noise: column, pin and vclamp noise spectra for the double-sampling estimate
* ngspice has no periodic noise analysis, so this is an estimate. The chain is frozen with the
* pixel in reset and clamp and sample closed. The column is taken with read and pre on, the pin
* with the bus precharged to vclamp (the reference slot) and then without (a quadrant slot), and
* vclamp with read and pre open, as at t_R. The post script weights each spectrum with its own
* sampling interval and adds the kT/C of every switch that opens.

* SUPPLY AND BIAS
vsupply VDD 0 {vdd}
vground VSS 0 0
ibench VDD ibias 5u

* NOISE INPUT
* .noise needs an input source with an AC value. It drives a lone resistor, so the output
* spectrum is the chain's own.
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k

* CONTROLS
* Pixel held at its reset level (rstb low) so that pd has an operating point
vrstb rstb VSS 0
vgateb gateb VSS 0
vclamp_on clamp VSS {vdd}
vsample_on sample VSS {vdd}
vread_on read VSS {vdd}
vpre_on pre VSS {vdd}

* CHAIN
xbias VDD VSS ibias clamp vbn vcn vbp vclamp vfloor vclamp bias
xcore VDD VSS rstb gateb vbn vcn vfloor pd1 pd2 pd3 pd4 col1 col2 col3 col4 detector_core
xclamp1 VDD VSS col1 vclamp VSS clamp sample read bus cds_clamp
xclamp2 VDD VSS col2 vclamp VSS clamp sample read bus cds_clamp
xclamp3 VDD VSS col3 vclamp VSS clamp sample read bus cds_clamp
xclamp4 VDD VSS col4 vclamp VSS clamp sample read bus cds_clamp
xbuffer VDD VSS vbp bus out pre vclamp output_buffer
ccol1 col1 VSS 20f
cbus bus VSS 15f
cpin out VSS 2p

.op

.control
noise v(col1) vnoise_input dec 20 1 1g
setplot noise1
wrdata column_noise onoise_spectrum
noise v(out) vnoise_input dec 20 1 1g
setplot noise3
wrdata reference_noise onoise_spectrum
alter vpre_on dc=0
noise v(out) vnoise_input dec 20 1 1g
setplot noise5
wrdata read_noise onoise_spectrum
alter vread_on dc=0
noise v(vclamp) vnoise_input dec 20 1 1g
setplot noise7
wrdata vclamp_noise onoise_spectrum
.endc
.end
