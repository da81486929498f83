.include pixel_array.spice
.include column_sinks.spice

.subckt detector_core VDD VSS rstb gateb vbn vcn vfloor pd1 pd2 pd3 pd4 col1 col2 col3 col4
xarray VDD VSS rstb gateb vfloor pd1 pd2 pd3 pd4 col1 col2 col3 col4 pixel_array
xsinks VSS vbn vcn col1 col2 col3 col4 column_sinks
.ends detector_core
