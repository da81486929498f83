# SEQUENCER SYNTHESIS TO sky130_fd_sc_hd
set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)

yosys read_slang rtl/sequencer.sv
yosys hierarchy -check -top sequencer
yosys synth -top sequencer -flatten
yosys dfflibmap -liberty $liberty -dont_use *lpflow*
yosys abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
yosys opt_clean -purge

# constants from tie cells, ports one bit a net
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys setundef -zero
yosys splitnets -ports
yosys opt_clean -purge
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr $netlist
