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
xbias VDD VSS ibias clamp sample gateb vbn vcn vbp vclamp vpre vfloor vclamp bias
xcore VDD VSS rstb gateb vbn vcn vfloor pd1 pd2 pd3 pd4 col1 col2 col3 col4 detector_core
xclamp1 VDD VSS col1 vclamp VSS clamp sample read bus cds_clamp
xclamp2 VDD VSS col2 vclamp VSS clamp sample read bus cds_clamp
xclamp3 VDD VSS col3 vclamp VSS clamp sample read bus cds_clamp
xclamp4 VDD VSS col4 vclamp VSS clamp sample read bus cds_clamp
xbuffer VDD VSS vbp bus out pre vpre output_buffer
ccol1 col1 VSS 20f
cbus bus VSS 15f
cpin out VSS 2p

* CLAMP CAPACITANCES
* A fixture apart from the chain, with sources of its own, gives the post script the capacitances
* that its kT/C and coupling terms need, from the clamp and buffer cells as simulated at this
* corner. Four clamps and a buffer sit on the probe bus as on the real one, and an AC source
* drives that bus: with every read open it sees the bus, and with probe clamp 1 read and sampled
* it sees that clamp's X and hold node as well. Column 1 is held by its own source, whose current
* is Cc's.
vprobe_bus probe_bus 0 dc {0.37*vdd} ac 1
vprobe_vclamp probe_vclamp 0 {0.37*vdd}
vprobe_col1 probe_col1 0 0.85
vprobe_col probe_col 0 0.85
vprobe_clamp probe_clamp 0 0
vprobe_sample probe_sample 0 {vdd}
vprobe_on probe_on 0 {vdd}
vprobe_read1 probe_read1 0 0
vprobe_read probe_read 0 0
xprobe1 VDD VSS probe_col1 probe_vclamp VSS probe_clamp probe_sample probe_read1 probe_bus cds_clamp
xprobe2 VDD VSS probe_col probe_vclamp VSS probe_clamp probe_sample probe_read probe_bus cds_clamp
xprobe3 VDD VSS probe_col probe_vclamp VSS probe_clamp probe_sample probe_read probe_bus cds_clamp
xprobe4 VDD VSS probe_col probe_vclamp VSS probe_clamp probe_sample probe_read probe_bus cds_clamp
iprobe_bias probe_vbp 0 5u
xprobe_diode probe_vbp probe_vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprobe_buffer VDD VSS probe_vbp probe_bus probe_out VSS probe_vclamp output_buffer
cprobe_bus probe_bus VSS 15f
cprobe_pin probe_out VSS 2p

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
* The capacitances come last, so the noise plots keep their names. Each analysis makes a new
* plot, so the figures pass between them as shell variables.
op
let on_level = v(probe_on)
set on = "$&on_level"
ac lin 1 10k 10k
let bus = 1e15*abs(imag(i(vprobe_bus)))/(2*pi*1e4)
set bus = "$&bus"
alter vprobe_read1 dc=$on
ac lin 1 10k 10k
let x = 1e15*abs(imag(i(vprobe_bus)))/(2*pi*1e4) - $bus
let cc = 1e15*abs(imag(i(vprobe_col1)))/(2*pi*1e4)
echo "cap_x_ff = $&x"
echo "cap_cc_ff = $&cc"
alter vprobe_sample dc=0
ac lin 1 10k 10k
let h = 1e15*abs(imag(i(vprobe_bus)))/(2*pi*1e4) - $bus
echo "cap_h_ff = $&h"
echo "cap_bus_ff = $bus"
.endc
.end
