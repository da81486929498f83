.include $ROOT/benches/frame.inc

* SUPPLY AND BIAS
* A bench that moves the supply sets supply_step and supply_step_time after this include,
* because the last .param of a name holds for the whole deck.
.param supply_step=0 supply_step_time=1
vsupply vdd_src 0 pwl 0 {vdd} {supply_step_time} {vdd} {supply_step_time+500n} {vdd+supply_step}
rsupply vdd_src VDD 0.5
vground VSS 0 0
ibench VDD ibias 5u

* RESET AND ENABLE
* The clock differs between the sequencer's two forms, so each bench brings its own: chain.inc
* for the co-simulated sequencer, power_sequencer.sp for the kit cells.
vreset reset_source 0 pwl 0 0 {2*tclk} 0 {2*tclk+2n} {vdd}
rreset reset_source rst_n 1k
creset rst_n VSS 1p
renable en_src en 1k
cenable en VSS 1p

