.subckt column_sinks VSS vbn vcn col1 col2 col3 col4

* COLUMN 1
* 5 uA column current of the pixel model, W/L 2/4 for output resistance and matching, replicated in the bias block
xsink1 tail1 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode W/L 2/1, knee near 0.31 V at ss_cold, replicated in the bias block
xcasc1 col1 vcn tail1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COLUMN 2
xsink2 tail2 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasc2 col2 vcn tail2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COLUMN 3
xsink3 tail3 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasc3 col3 vcn tail3 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COLUMN 4
xsink4 tail4 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasc4 col4 vcn tail4 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends column_sinks
