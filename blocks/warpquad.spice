* ANALOG TOP
* The leaf cells come from their own files. Wire loads are estimates for a 200 um x 200 um floor
* plan on met2/met3 at about 0.1 fF/um, until the drawn detector core replaces them.
.subckt warpquad VDD VSS ibias rstb gateb clamp sample pre read1 read2 read3 read4 pd1 pd2 pd3 pd4 out

* BIAS AND REFERENCE
xbias VDD VSS ibias clamp sample gateb vbn vcn vbp vclamp vpre vfloor vclamp bias

* DETECTOR
xcore VDD VSS rstb gateb vbn vcn vfloor pd1 pd2 pd3 pd4 col1 col2 col3 col4 detector_core

* DOUBLE SAMPLING, ONE CLAMP A QUADRANT
xclamp1 VDD VSS col1 vclamp rstb clamp sample read1 bus cds_clamp
xclamp2 VDD VSS col2 vclamp rstb clamp sample read2 bus cds_clamp
xclamp3 VDD VSS col3 vclamp rstb clamp sample read3 bus cds_clamp
xclamp4 VDD VSS col4 vclamp rstb clamp sample read4 bus cds_clamp

* OUTPUT
xbuffer VDD VSS vbp bus out pre vpre output_buffer

* ESTIMATED WIRE LOADS
ccol1 col1 VSS 20f      $ 200 um from the array to the clamp
ccol2 col2 VSS 20f
ccol3 col3 VSS 20f
ccol4 col4 VSS 20f
cbus bus VSS 15f        $ 150 um across the four clamps
cvclamp vclamp VSS 40f  $ 400 um to the clamps and the buffer
cout out VSS 30f        $ to the pad ring
.ends warpquad
