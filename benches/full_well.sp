Both full wells at out: high-gain knee with gain held at 0, low-gain well where out reaches 0.90 V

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
vaz az_drive 0 pwl(0 {vdd} 800n {vdd} 802n 0 5800n 0 5802n {vdd} 6100n {vdd} 6102n 0 6900n 0 6902n {vdd} 10u {vdd}) r=0
vlr lr_drive 0 pulse({vdd} 0 500n 2n 2n 5698n 10u)
vclamp clamp_drive 0 pulse(0 {clamp_level} 0 2n 2n 898n 10u)

* one column, row by row:
*   0    dark, strobed at clock 90 while az holds the stage at vrefs, which sets gain to 0 whatever
*        state the run starts from; hl and lgo idle
*   1    knee: the comparator stays idle and hh closes after auto-zero and stays closed to the end of
*        the row, so out follows the high-gain slope through the knee, up to the stage's reset at clock 58.
*        3 nA fills the 11 fC that the barrier holds at ss_cold within the knee window
*   2    dark at the normal row timing, which the ladder follows as it would a first row
*   3-13 low-gain ladder at the normal row timing, ovf at vovb through integration, photocurrents from
*        a sixteenth to twice the design well, dense near it, so a capacitor far off its size still
*        gives a well
* The knee and the ladder share one column rather than run side by side, which takes the run from
* 240 to 140 us of column.
vhh hh_drive 0 pwl(0 0 4.4u 0 4.402u {vdd} 5.6u {vdd} 5.602u 0 10.84u 0 10.842u {vdd} 20u {vdd} 20.002u 0
+ 24.4u 0 24.402u {vdd} 25.6u {vdd} 25.602u 0 30.002u 0) r=20.002u
vcmp cmp_drive 0 pwl(0 0 9u 0 9.002u {vdd} 9.5u {vdd} 9.502u 0 20u 0
+ 25.3u 0 25.302u {vdd} 25.8u {vdd} 25.802u 0 30u 0) r=20u
vhl hl_drive 0 pwl(0 0 20u 0 26.3u 0 26.302u {vdd} 26.8u {vdd} 26.802u 0 30u 0) r=20u
vlgo lgo_drive 0 pwl(0 0 20.002u 0 26.2u 0 26.202u {vdd} 30u {vdd} 30.002u 0) r=20.002u
vphoto photo 0 pwl(0 0 10u 0 10.002u {i_knee * 1e9} 20u {i_knee * 1e9} 20.002u 0 30u 0
+ 30.002u {0.06 * i_low * 1e9} 40u {0.06 * i_low * 1e9} 40.002u {0.1 * i_low * 1e9} 50u {0.1 * i_low * 1e9}
+ 50.002u {0.16 * i_low * 1e9} 60u {0.16 * i_low * 1e9} 60.002u {0.25 * i_low * 1e9} 70u {0.25 * i_low * 1e9}
+ 70.002u {0.4 * i_low * 1e9} 80u {0.4 * i_low * 1e9} 80.002u {0.6 * i_low * 1e9} 90u {0.6 * i_low * 1e9}
+ 90.002u {0.8 * i_low * 1e9} 100u {0.8 * i_low * 1e9} 100.002u {1.0 * i_low * 1e9} 110u {1.0 * i_low * 1e9}
+ 110.002u {1.3 * i_low * 1e9} 120u {1.3 * i_low * 1e9} 120.002u {1.6 * i_low * 1e9} 130u {1.6 * i_low * 1e9}
+ 130.002u {2.0 * i_low * 1e9} 140u {2.0 * i_low * 1e9})

* photocurrent in nA on photo, drawn from the photodiode until it nears ground, where the kit's
* photodiode model stops the time step; a well far below its design value takes it there
vmeter pd source 0
bphoto source 0 i = v(photo) * 1e-9 * 0.5 * (1 + tanh((v(source) - 0.1) / 0.025))
xcolumn vddpix vdda 0 rst sel ovf vrst pd az hh hl lgo cmp cal
+ trim4 trim3 trim2 trim1 trim0 spare vrefs vthr out gain bias_ok clamp lr column
cload out 0 2p
rrst rst_drive rst 1k
rsel sel_drive sel 1k
rovf ovf_drive ovf 1k
rvrst vrst_drive vrst 1k
raz az_drive az 1k
rlr lr_drive lr 1k
rclamp clamp_drive clamp 1k
rhh hh_drive hh 1k
rhl hl_drive hl 1k
rlgo lgo_drive lgo 1k
rcmp cmp_drive cmp 1k
rcal drive_low cal 1k
rtrim4 drive_high trim4 1k
rtrim3 drive_low trim3 1k
rtrim2 drive_low trim2 1k
rtrim1 drive_low trim1 1k
rtrim0 drive_low trim0 1k
rspare drive_low spare 1k
rvrefs vrefs_drive vrefs 1k
rvthr vthr_drive vthr 1k

.control
set num_threads=1
save v(out) v(gain) i(vmeter)

* A 20 ns step limit moved the ladder readings by 0.04 mV at most and the high-gain well by 0.02 fC
* against 5 ns at tt, within the 50 ns by which the knee is found, in 38% of the time.
tran 1n 139.6u 0 20n

* knee trace, and the photocurrent that made it
wrdata knee.txt v(out)
meas tran knee_current avg i(vmeter) from=11u to=15u
meas tran knee_gain_end find v(gain) at=15.5u

* ladder readings and flags at clock 95
meas tran ladder_1 find v(out) at=39.5u
meas tran ladder_gain_1 find v(gain) at=39.5u
meas tran ladder_2 find v(out) at=49.5u
meas tran ladder_gain_2 find v(gain) at=49.5u
meas tran ladder_3 find v(out) at=59.5u
meas tran ladder_gain_3 find v(gain) at=59.5u
meas tran ladder_4 find v(out) at=69.5u
meas tran ladder_gain_4 find v(gain) at=69.5u
meas tran ladder_5 find v(out) at=79.5u
meas tran ladder_gain_5 find v(gain) at=79.5u
meas tran ladder_6 find v(out) at=89.5u
meas tran ladder_gain_6 find v(gain) at=89.5u
meas tran ladder_7 find v(out) at=99.5u
meas tran ladder_gain_7 find v(gain) at=99.5u
meas tran ladder_8 find v(out) at=109.5u
meas tran ladder_gain_8 find v(gain) at=109.5u
meas tran ladder_9 find v(out) at=119.5u
meas tran ladder_gain_9 find v(gain) at=119.5u
meas tran ladder_10 find v(out) at=129.5u
meas tran ladder_gain_10 find v(gain) at=129.5u
meas tran ladder_11 find v(out) at=139.5u
meas tran ladder_gain_11 find v(gain) at=139.5u

* charge from RST opening to the low-gain hold, all of which the low-gain reading sees against C_L's reset level
meas tran charge_1 integ i(vmeter) from=30.6u to=36.8u
meas tran charge_2 integ i(vmeter) from=40.6u to=46.8u
meas tran charge_3 integ i(vmeter) from=50.6u to=56.8u
meas tran charge_4 integ i(vmeter) from=60.6u to=66.8u
meas tran charge_5 integ i(vmeter) from=70.6u to=76.8u
meas tran charge_6 integ i(vmeter) from=80.6u to=86.8u
meas tran charge_7 integ i(vmeter) from=90.6u to=96.8u
meas tran charge_8 integ i(vmeter) from=100.6u to=106.8u
meas tran charge_9 integ i(vmeter) from=110.6u to=116.8u
meas tran charge_10 integ i(vmeter) from=120.6u to=126.8u
meas tran charge_11 integ i(vmeter) from=130.6u to=136.8u
.endc
.end
