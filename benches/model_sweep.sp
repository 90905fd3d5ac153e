model sweep: the whole column, one row cycle for each photocurrent of the model's illumination sweep

.include ../spice/column.sp

* photocurrents, ascending from dark, which benches/model.tcl chooses from the model and the full
* wells at the corner being run and writes over these design values
.param i_1 = 0 i_2 = 0.17n i_3 = 0.35n i_4 = 0.49n i_5 = 0.66n i_6 = 3.1n i_7 = 7.3n i_8 = 12.5n i_9 = 20.8n i_10 = 31.1n i_11 = 208n
.param vrst_level = 1.5 vovb_level = 1.50 vrefs_level = 0.40 vthr_level = 0.60 clamp_level = 1.16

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

* calibration port idle at the mid code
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

* rows: settle, then one for each photocurrent
vphoto photo 0 pwl(0 0 10u 0 10.002u {i_1 * 1e9} 20u {i_1 * 1e9}
+ 20.002u {i_2 * 1e9} 30u {i_2 * 1e9} 30.002u {i_3 * 1e9} 40u {i_3 * 1e9} 40.002u {i_4 * 1e9} 50u {i_4 * 1e9} 50.002u {i_5 * 1e9} 60u {i_5 * 1e9}
+ 60.002u {i_6 * 1e9} 70u {i_6 * 1e9} 70.002u {i_7 * 1e9} 80u {i_7 * 1e9} 80.002u {i_8 * 1e9} 90u {i_8 * 1e9} 90.002u {i_9 * 1e9} 100u {i_9 * 1e9}
+ 100.002u {i_10 * 1e9} 110u {i_10 * 1e9} 110.002u {i_11 * 1e9} 120u {i_11 * 1e9})
* photocurrent in nA on photo, drawn from pd until pd nears ground, as in row_cycle. The kit's photodiode
* model stops the time step near 0.1 V of forward bias, which the row at ten times saturation reaches.
bpd pd 0 i = v(photo) * 1e-9 * 0.5 * (1 + tanh((v(pd) - 0.1) / 0.025))

xcolumn vddpix vdda 0 rst sel ovf vrst pd az hh hl lgo cmp cal trim4 trim3 trim2 trim1 trim0 spare vrefs vthr out gain bias_ok clamp lr column
cload out 0 2p

* trapezoidal at reltol 1e-4 as in row_cycle.sp, so that the latch regenerates as it does there. At
* the default trtol of 7 the row at ten times saturation stopped with a time step too small at ff_hot
* as the photodiode went below vss.
.option method=trap reltol=1e-4 trtol=3

.control
set num_threads=1
save v(out) v(gain)
tran 1n 120u 0 5n

* readings at clock 95 of each row
meas tran out_1 find v(out) at=19.5u
meas tran gain_1 find v(gain) at=19.5u
meas tran out_2 find v(out) at=29.5u
meas tran gain_2 find v(gain) at=29.5u
meas tran out_3 find v(out) at=39.5u
meas tran gain_3 find v(gain) at=39.5u
meas tran out_4 find v(out) at=49.5u
meas tran gain_4 find v(gain) at=49.5u
meas tran out_5 find v(out) at=59.5u
meas tran gain_5 find v(gain) at=59.5u
meas tran out_6 find v(out) at=69.5u
meas tran gain_6 find v(gain) at=69.5u
meas tran out_7 find v(out) at=79.5u
meas tran gain_7 find v(gain) at=79.5u
meas tran out_8 find v(out) at=89.5u
meas tran gain_8 find v(gain) at=89.5u
meas tran out_9 find v(out) at=99.5u
meas tran gain_9 find v(gain) at=99.5u
meas tran out_10 find v(out) at=109.5u
meas tran gain_10 find v(gain) at=109.5u
meas tran out_11 find v(out) at=119.5u
meas tran gain_11 find v(gain) at=119.5u
.endc
.end
