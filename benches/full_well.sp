both full wells at out: high-gain knee with gain held at 0, low-gain well where out reaches 0.90 V

.include ../spice/column.sp

.param i_knee = 3n
.param i_low = 20n
.param vrst_level = 1.5 vovb_level = 1.50 vrefs_level = 0.40 vthr_level = 0.60 clamp_level = 1.16

vvddpix vddpix 0 {vddpix}
vvdda vdda 0 {vdd}
vvrst vrst_drive 0 {vrst_level}
vvrefs vrefs_drive 0 {vrefs_level}
vvthr vthr_drive 0 {vthr_level}
vsel sel_drive 0 {vddpix}
vlow drive_low 0 0
vhigh drive_high 0 {vdd}
vrst rst_drive 0 pulse(0 {vddpix} 0 2n 2n 598n 10u)
vovf ovf_drive 0 pulse({vddpix} {vovb_level} 400n 2n 2n 5298n 10u)
vaz az_drive 0 pwl(0 {vdd} 800n {vdd} 802n 0 5800n 0 5802n {vdd} 6000n {vdd} 6002n 0 6700n 0 6702n {vdd} 10u {vdd}) r=0
vlr lr_drive 0 pulse({vdd} 0 500n 2n 2n 5598n 10u)
* black-sun clamp on the column line, clocks 0 to 9
vclamp clamp_drive 0 pulse(0 {clamp_level} 0 2n 2n 898n 10u)

* knee column: a dark row sets gain to 0, and in the second row the comparator stays idle while hh
* closes after auto-zero and stays closed, so out follows the high-gain slope through the knee
vknee_cmp knee_cmp_drive 0 pwl(0 0 5.3u 0 5.302u {vdd} 5.8u {vdd} 5.802u 0)
vknee_hh knee_hh_drive 0 pwl(0 0 4.4u 0 4.402u {vdd} 5.6u {vdd} 5.602u 0 10.84u 0 10.842u {vdd})
vknee_meter knee_pd knee_source 0
iknee knee_source 0 pwl(0 0 10u 0 10.002u {i_knee})
xknee vddpix vdda 0 knee_rst knee_sel knee_ovf knee_vrst knee_pd knee_az knee_hh knee_hl knee_lgo knee_cmp knee_cal
+ knee_trim4 knee_trim3 knee_trim2 knee_trim1 knee_trim0 knee_spare knee_vrefs knee_vthr knee_out knee_gain knee_bias_ok knee_clamp knee_lr column
cknee knee_out 0 2p
rknee_rst rst_drive knee_rst 1k
rknee_sel sel_drive knee_sel 1k
rknee_ovf ovf_drive knee_ovf 1k
rknee_vrst vrst_drive knee_vrst 1k
rknee_az az_drive knee_az 1k
rknee_clamp clamp_drive knee_clamp 1k
rknee_lr lr_drive knee_lr 1k
rknee_hh knee_hh_drive knee_hh 1k
rknee_hl drive_low knee_hl 1k
rknee_lgo drive_low knee_lgo 1k
rknee_cmp knee_cmp_drive knee_cmp 1k
rknee_cal drive_low knee_cal 1k
rknee_trim4 drive_high knee_trim4 1k
rknee_trim3 drive_low knee_trim3 1k
rknee_trim2 drive_low knee_trim2 1k
rknee_trim1 drive_low knee_trim1 1k
rknee_trim0 drive_low knee_trim0 1k
rknee_spare drive_low knee_spare 1k
rknee_vrefs vrefs_drive knee_vrefs 1k
rknee_vthr vthr_drive knee_vthr 1k

* low-gain column: normal row timing, ovf at vovb through integration, a ladder of photocurrents
* from a sixteenth to twice the design well, dense near it, so a capacitor far off its size still gives a well
vhh hh_drive 0 pulse(0 {vdd} 4400n 2n 2n 1198n 10u)
vcmp cmp_drive 0 pulse(0 {vdd} 5300n 2n 2n 498n 10u)
vhl hl_drive 0 pulse(0 {vdd} 6200n 2n 2n 398n 10u)
vlgo lgo_drive 0 pulse(0 {vdd} 6100n 2n 2n 3898n 10u)
vlow_meter low_pd low_source 0
vlow_photo low_photo 0 pwl(0 0 10u 0 10.002u {0.06 * i_low * 1e9} 20u {0.06 * i_low * 1e9} 20.002u {0.1 * i_low * 1e9}
+ 30u {0.1 * i_low * 1e9} 30.002u {0.16 * i_low * 1e9} 40u {0.16 * i_low * 1e9} 40.002u {0.25 * i_low * 1e9} 50u {0.25 * i_low * 1e9}
+ 50.002u {0.4 * i_low * 1e9} 60u {0.4 * i_low * 1e9} 60.002u {0.6 * i_low * 1e9} 70u {0.6 * i_low * 1e9} 70.002u {0.8 * i_low * 1e9}
+ 80u {0.8 * i_low * 1e9} 80.002u {1.0 * i_low * 1e9} 90u {1.0 * i_low * 1e9} 90.002u {1.3 * i_low * 1e9} 100u {1.3 * i_low * 1e9}
+ 100.002u {1.6 * i_low * 1e9} 110u {1.6 * i_low * 1e9} 110.002u {2.0 * i_low * 1e9} 120u {2.0 * i_low * 1e9})
* photocurrent in nA on low_photo, drawn from the photodiode until it nears ground, where the kit's
* photodiode model stops the time step; a well far below its design value takes it there
blow low_source 0 i = v(low_photo) * 1e-9 * 0.5 * (1 + tanh((v(low_source) - 0.1) / 0.025))
xlow vddpix vdda 0 low_rst low_sel low_ovf low_vrst low_pd low_az low_hh low_hl low_lgo low_cmp low_cal
+ low_trim4 low_trim3 low_trim2 low_trim1 low_trim0 low_spare low_vrefs low_vthr low_out low_gain low_bias_ok low_clamp low_lr column
clow low_out 0 2p
rlow_rst rst_drive low_rst 1k
rlow_sel sel_drive low_sel 1k
rlow_ovf ovf_drive low_ovf 1k
rlow_vrst vrst_drive low_vrst 1k
rlow_az az_drive low_az 1k
rlow_clamp clamp_drive low_clamp 1k
rlow_lr lr_drive low_lr 1k
rlow_hh hh_drive low_hh 1k
rlow_hl hl_drive low_hl 1k
rlow_lgo lgo_drive low_lgo 1k
rlow_cmp cmp_drive low_cmp 1k
rlow_cal drive_low low_cal 1k
rlow_trim4 drive_high low_trim4 1k
rlow_trim3 drive_low low_trim3 1k
rlow_trim2 drive_low low_trim2 1k
rlow_trim1 drive_low low_trim1 1k
rlow_trim0 drive_low low_trim0 1k
rlow_spare drive_low low_spare 1k
rlow_vrefs vrefs_drive low_vrefs 1k
rlow_vthr vthr_drive low_vthr 1k

.control
set num_threads=1
save v(knee_out) v(knee_gain) v(low_out) v(low_gain) i(vknee_meter) i(vlow_meter)
tran 1n 120u 0 5n

* knee trace, and the photocurrent that made it
wrdata knee.txt v(knee_out)
meas tran knee_current avg i(vknee_meter) from=11u to=15u
meas tran knee_gain_end find v(knee_gain) at=15.5u

* ladder readings and flags at clock 95
meas tran ladder_1 find v(low_out) at=19.5u
meas tran ladder_gain_1 find v(low_gain) at=19.5u
meas tran ladder_2 find v(low_out) at=29.5u
meas tran ladder_gain_2 find v(low_gain) at=29.5u
meas tran ladder_3 find v(low_out) at=39.5u
meas tran ladder_gain_3 find v(low_gain) at=39.5u
meas tran ladder_4 find v(low_out) at=49.5u
meas tran ladder_gain_4 find v(low_gain) at=49.5u
meas tran ladder_5 find v(low_out) at=59.5u
meas tran ladder_gain_5 find v(low_gain) at=59.5u
meas tran ladder_6 find v(low_out) at=69.5u
meas tran ladder_gain_6 find v(low_gain) at=69.5u
meas tran ladder_7 find v(low_out) at=79.5u
meas tran ladder_gain_7 find v(low_gain) at=79.5u
meas tran ladder_8 find v(low_out) at=89.5u
meas tran ladder_gain_8 find v(low_gain) at=89.5u
meas tran ladder_9 find v(low_out) at=99.5u
meas tran ladder_gain_9 find v(low_gain) at=99.5u
meas tran ladder_10 find v(low_out) at=109.5u
meas tran ladder_gain_10 find v(low_gain) at=109.5u
meas tran ladder_11 find v(low_out) at=119.5u
meas tran ladder_gain_11 find v(low_gain) at=119.5u

* charge from RST opening to the low-gain hold, all of which the low-gain reading sees against C_L's reset level
meas tran charge_1 integ i(vlow_meter) from=10.6u to=16.6u
meas tran charge_2 integ i(vlow_meter) from=20.6u to=26.6u
meas tran charge_3 integ i(vlow_meter) from=30.6u to=36.6u
meas tran charge_4 integ i(vlow_meter) from=40.6u to=46.6u
meas tran charge_5 integ i(vlow_meter) from=50.6u to=56.6u
meas tran charge_6 integ i(vlow_meter) from=60.6u to=66.6u
meas tran charge_7 integ i(vlow_meter) from=70.6u to=76.6u
meas tran charge_8 integ i(vlow_meter) from=80.6u to=86.6u
meas tran charge_9 integ i(vlow_meter) from=90.6u to=96.6u
meas tran charge_10 integ i(vlow_meter) from=100.6u to=106.6u
meas tran charge_11 integ i(vlow_meter) from=110.6u to=116.6u
.endc
.end
