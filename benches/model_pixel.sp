warpquad model: one quadrant of the drawn core, photodiode capacitance, follower transfer and control charges
* Quadrant 1 is held as between t_R and t_S: reset off, gate on, clamp open so that the floors sit
* on their low tap. pd1 is swept from 0.9 V to 50 mV above the supply through 1 kOhm. At every
* level the photodiode's capacitance comes from the imaginary part of its admittance at 1 kHz,
* where the column follows pd, so the follower's gate charge is taken with the bootstrap it has in
* a frame. The column is swept again with the clamp on, as from release to t_R, because the
* column floor then sits on its high tap and lifts the column. A transient then holds pd1 at the
* supply and takes the charge that the reset gate puts on it at release and the floor bias puts on
* it when the clamp opens, over the 5 us to t_S.
.option gmin=1e-15
.param edge=1n t_release=1u t_reference=1.1u t_signal=6.1u

* SUPPLY AND BIAS
* No source resistance here: pd is held at the supply while the reset gate is on.
vsupply VDD 0 {vdd}
vground VSS 0 0
ibench VDD ibias 5u
xbias VDD VSS ibias clamp sample gateb vbn vcn vbp vclamp vpre vfloor vclamp bias

* CONTROLS
* The DC sweep takes the levels at time zero. The transient puts the pixel in reset with the
* clamp on, releases it and opens the clamp two cycles later, as at t_R.
vrstb rstb_source 0 pwl 0 {vdd} 50n {vdd} {50n+edge} 0 {t_release} 0 {t_release+edge} {vdd}
vgateb gateb_source 0 0
vclamp_control clamp_source clamp_level pwl 0 0 50n 0 {50n+edge} {vdd} {t_reference} {vdd} {t_reference+edge} 0
vclamp_on clamp_level 0 0
vsample sample_source 0 {vdd}
vread read_source 0 0
rrstb rstb_source rstb_in 1k
rgateb gateb_source gateb_in 1k
rclamp clamp_source clamp_in 1k
rsample sample_source sample_in 1k
rread read_source read_in 1k
xdrive_rstb rstb_in VSS VSS VDD VDD rstb sky130_fd_sc_hd__buf_4
xdrive_gateb gateb_in VSS VSS VDD VDD gateb sky130_fd_sc_hd__buf_4
xdrive_clamp clamp_in VSS VSS VDD VDD clamp sky130_fd_sc_hd__buf_4
xdrive_sample sample_in VSS VSS VDD VDD sample sky130_fd_sc_hd__buf_4
xdrive_read read_in VSS VSS VDD VDD read sky130_fd_sc_hd__buf_2

* PHOTODIODE DRIVE
vpd pd_source 0 dc {vdd} ac 1
rpd pd_source pd1 1k
* The other quadrants sit in the middle of the swing, so their nodes have an operating point
vrest rest_source 0 {vdd-0.3}
rpd2 rest_source pd2 1k
rpd3 rest_source pd3 1k
rpd4 rest_source pd4 1k

* CORE AND COLUMN LOAD
xcore VDD VSS rstb gateb vbn vcn vfloor pd1 pd2 pd3 pd4 col1 col2 col3 col4 detector_core
xclamp1 VDD VSS col1 vclamp rstb clamp sample read bus cds_clamp
cbus bus VSS 15f

.control
op
let supply = v(vdd)
let top = supply + 0.05
let step = (supply - 0.85)/38
dc vpd 0.9 $&top $&step
let pd_level = v(pd1)
let column_level = v(col1)
let leakage = -i(vpd)
let points = length(pd_level)
echo "pixel_points = $&points"
let index = 0
while index < points
  let level = pd_level[index]
  alter vpd dc = $&level
  ac lin 1 1k 1k
  let capacitance = -imag(i(vpd)/v(pd1))/(2*pi*1e3)
  echo "pixel_cap$&dc1.index = $&capacitance"
  setplot dc1
  let column = column_level[index]
  let current = leakage[index]
  echo "pixel_pd$&index = $&level"
  echo "pixel_col$&index = $&column"
  echo "pixel_leak$&index = $&current"
  let index = index + 1
end

* COLUMN WITH THE CLAMP ON
* The photodiode floor conducts at the bottom of this sweep, so pd is printed again.
alter vclamp_on dc = $&op1.supply
dc vpd 0.9 $&op1.top $&op1.step
let clamped = v(col1)
let clamped_pd = v(pd1)
let index = 0
while index < length(clamped)
  let column = clamped[index]
  let level = clamped_pd[index]
  echo "pixel_pdclamped$&index = $&level"
  echo "pixel_colclamped$&index = $&column"
  let index = index + 1
end
alter vclamp_on dc = 0

* CONTROL CHARGES
* Charge into pd1, positive where it would raise a floating pd. Each window opens 10 ns before
* its edge (t_release, then t_reference) and the second closes at t_signal.
alter vpd dc = $&op1.supply
tran 1n 6.1u 0 2n
meas tran pixel_release_charge integ i(vpd) from=0.99u to=1.09u
meas tran pixel_floor_charge integ i(vpd) from=1.09u to=6.1u
let window = 6.1u - 1.09u
echo "pixel_floor_window = $&window"
.endc
.end
