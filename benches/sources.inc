.include $ROOT/benches/frame.inc

* SUPPLY AND BIAS
* A bench that moves the supply sets supply_step and supply_step_time after this include,
* because the last .param of a name holds for the whole deck.
.param supply_step=0 supply_step_time=1
vsupply vdd_src 0 pwl 0 {vdd} {supply_step_time} {vdd} {supply_step_time+500n} {vdd+supply_step}
rsupply vdd_src VDD 0.5
vground VSS 0 0
ibench VDD ibias 5u

* CLOCK, RESET AND ENABLE
* 20 MHz with 2 ns edges behind a 100 ohm source into the pad capacitance. The pads feed the
* sequencer directly, because a kit buffer as clock receiver adds about 40% to the CPU time of every frame.
vclock clock_source 0 pulse 0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk}
rclock clock_source clk 100
cclock clk VSS 1p
vreset reset_source 0 pwl 0 0 {2*tclk} 0 {2*tclk+2n} {vdd}
rreset reset_source rst_n 1k
creset rst_n VSS 1p
renable en_src en 1k
cenable en VSS 1p

