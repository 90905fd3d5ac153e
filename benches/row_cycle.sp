row cycle of the whole column: dark, dim, mid, saturating and the design-review cases

.include ../spice/column.sp

* photocurrents from the full wells at the corner being run, which benches/row_cycle.tcl measures
* with full_well.sp and writes over these design values
.param well_high = 5.91f well_low = 114.2f
.param i_dim = {0.05 * well_high / 4.8u}
.param i_mid = {0.5 * well_low / 6.2u}
.param i_sat = {1.5 * well_low / 6.2u}
.param vrst_level = 1.5 vovb_level = 1.50 vrefs_level = 0.40 vthr_level = 0.60 clamp_level = 1.16

* the second row is dark in the whole run; the search for the switch-over current sets it alone
.param i_probe = 0
.param i_below = 0.5n i_above = 0.6n

* supplies
vvddpix vddpix 0 {vddpix}
vvdda vdda 0 {vdd}

* references through 1 k
vvrst vrst_drive 0 {vrst_level}
rvrst vrst_drive vrst 1k
vvrefs vrefs_drive 0 {vrefs_level}
rvrefs vrefs_drive vrefs 1k
vvthr vthr_drive 0 {vthr_level}
rvthr vthr_drive vthr 1k

* row driver, clocks 0 to 100 of each 10 us row
vrst rst_drive 0 pulse(0 {vddpix} 0 2n 2n 598n 10u)
rrst rst_drive rst 1k
vsel sel_drive 0 {vddpix}
rsel sel_drive sel 1k
vovf ovf_drive 0 pulse({vddpix} {vovb_level} 400n 2n 2n 5298n 10u)
rovf ovf_drive ovf 1k

* column phases
vaz az_drive 0 pwl(0 {vdd} 800n {vdd} 802n 0 5800n 0 5802n {vdd} 6100n {vdd} 6102n 0 6900n 0 6902n {vdd} 10u {vdd}) r=0
vlr lr_drive 0 pulse({vdd} 0 500n 2n 2n 5698n 10u)
raz az_drive az 1k
rlr lr_drive lr 1k
* black-sun clamp on the column line, clocks 0 to 9
vclamp clamp_drive 0 pulse(0 {clamp_level} 0 2n 2n 898n 10u)
rclamp clamp_drive clamp 1k
vhh hh_drive 0 pulse(0 {vdd} 4400n 2n 2n 1198n 10u)
rhh hh_drive hh 1k
vcmp cmp_drive 0 pulse(0 {vdd} 5300n 2n 2n 498n 10u)
rcmp cmp_drive cmp 1k
vhl hl_drive 0 pulse(0 {vdd} 6300n 2n 2n 498n 10u)
rhl hl_drive hl 1k
vlgo lgo_drive 0 pulse(0 {vdd} 6200n 2n 2n 3798n 10u)
rlgo lgo_drive lgo 1k

* calibration port at the mid code; benches/row_cycle.tcl puts the calibration logic here
vcal cal_drive 0 0
rcal cal_drive cal 1k
vtrim4 trim4_drive 0 {vdd}
rtrim4 trim4_drive trim4 1k
vtrim3 trim3_drive 0 0
rtrim3 trim3_drive trim3 1k
vtrim2 trim2_drive 0 0
rtrim2 trim2_drive trim2 1k
vtrim1 trim1_drive 0 0
rtrim1 trim1_drive trim1 1k
vtrim0 trim0_drive 0 0
rtrim0 trim0_drive trim0 1k
vspare spare_drive 0 0
rspare spare_drive spare 1k

* rows: settle, dark, dim, mid, saturating, below and above the switch-over,
* ten times saturation, dim after it, saturating, dark after it
vphoto photo 0 pwl(0 0 10u 0 10.002u {i_probe * 1e9} 20u {i_probe * 1e9} 20.002u {i_dim * 1e9} 30u {i_dim * 1e9} 30.002u {i_mid * 1e9}
+ 40u {i_mid * 1e9} 40.002u {i_sat * 1e9} 50u {i_sat * 1e9} 50.002u {i_below * 1e9} 60u {i_below * 1e9}
+ 60.002u {i_above * 1e9} 70u {i_above * 1e9} 70.002u {10 * i_sat * 1e9} 80u {10 * i_sat * 1e9}
+ 80.002u {i_dim * 1e9} 90u {i_dim * 1e9} 90.002u {i_sat * 1e9} 100u {i_sat * 1e9} 100.002u 0 110u 0)
* photocurrent in nA on photo, drawn from pd until pd nears ground. The kit's photodiode model stops the
* time step near 0.1 V of forward bias, which the rows at ten times saturation reach.
bpd pd 0 i = v(photo) * 1e-9 * 0.5 * (1 + tanh((v(pd) - 0.1) / 0.025))

xcolumn vddpix vdda 0 rst sel ovf vrst pd az hh hl lgo cmp cal trim4 trim3 trim2 trim1 trim0 spare vrefs vthr out gain bias_ok clamp lr column
cload out 0 2p

* trapezoidal, since gear at the 5 ns step damps the latch's regeneration and held it balanced.
* At the default reltol a 3 ns step across the regeneration landed on the other state of the latch
* with 70 mV of input; 1e-4 gives the switch-over current of 1e-5 and of a 1 ns step.
.option method=trap reltol=1e-4

.control
set num_threads=1
* switch-over current: bisection on the second row, with the comparator deciding in place
let low = 0.2n
let high = 1.5n
let trial = 0
while trial lt 6
  let probe = (low + high) / 2
  alterparam i_probe = $&probe
  reset
  save v(gain)
  tran 1n 20u 0 5n
  meas tran probe_gain find v(gain) at=19.5u
  if probe_gain gt 0.9
    let high = probe
  else
    let low = probe
  end
  destroy all
  let trial = trial + 1
end
let switch_na = (low + high) / 2 * 1e9
print switch_na
alterparam i_probe = 0
* a tenth either side, wider than the few millivolts by which the previous row moves the decision
let below = 0.9 * low
let above = 1.1 * high
print below above
alterparam i_below = $&below
alterparam i_above = $&above
reset

* whole run
save v(out) v(gain) v(cmp) v(cal) v(spare) v(vdda) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xcolumn.col) v(pd) v(xcolumn.xstage.xsampler.held_high) v(xcolumn.xstage.xsampler.held_low) i(vvdda) i(vvddpix)
tran 1n 110u 0 5n
wrdata row_cycle.txt v(out) v(gain) v(cmp)

* readings at clock 95 of each row
meas tran out_dark find v(out) at=19.5u
meas tran out_dim find v(out) at=29.5u
meas tran out_mid find v(out) at=39.5u
meas tran out_sat find v(out) at=49.5u
meas tran out_below find v(out) at=59.5u
meas tran out_above find v(out) at=69.5u
meas tran out_tensat find v(out) at=79.5u
meas tran out_dim_after find v(out) at=89.5u
meas tran out_dark_after find v(out) at=109.5u
meas tran gain_dark find v(gain) at=19.5u
meas tran gain_dim find v(gain) at=29.5u
meas tran gain_mid find v(gain) at=39.5u
meas tran gain_sat find v(gain) at=49.5u
meas tran gain_below find v(gain) at=59.5u
meas tran gain_above find v(gain) at=69.5u
meas tran gain_tensat find v(gain) at=79.5u
meas tran gain_dim_after find v(gain) at=89.5u

* both dark readings, after a dark row and after a saturating one
meas tran high_dark find v(xcolumn.xstage.xsampler.held_high) at=19.5u
meas tran low_dark find v(xcolumn.xstage.xsampler.held_low) at=19.5u
meas tran high_dark_after find v(xcolumn.xstage.xsampler.held_high) at=109.5u
meas tran low_dark_after find v(xcolumn.xstage.xsampler.held_low) at=109.5u

* column against photodiode in the dim row
meas tran column_start find v(xcolumn.col) at=21u
meas tran column_end find v(xcolumn.col) at=25.5u
meas tran pd_start find v(pd) at=21u
meas tran pd_end find v(pd) at=25.5u

* supplies over the measured rows
meas tran vdda_avg avg i(vvdda) from=10u to=110u
meas tran vddpix_avg avg i(vvddpix) from=10u to=110u
let supply_ua = -(vdda_avg + vddpix_avg) * 1e6
print supply_ua
.endc
.end
