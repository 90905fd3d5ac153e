reset sample: a charge step after RST opens, the dark reading, and black sun at mid, saturating, 100 and 1000 times the low-gain well

.include ../spice/column.sp

* the largest low-gain well over tt, ss_cold and ff_hot rounded up (152 fC at ss_cold in the row cycle's
* wells of the clean-clone run S8), so that the photodiode discharges fastest before the reference sample
.param well_low = 154f
.param i_mid = {0.5 * well_low / 6.2u}
.param i_sat = {1.5 * well_low / 6.2u}
.param i_hundred = {100 * well_low / 6.2u}
.param i_thousand = {1000 * well_low / 6.2u}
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

* row driver and column phases as in row_cycle.sp
vrst rst_drive 0 pulse(0 {vddpix} 0 2n 2n 598n 10u)
rrst rst_drive rst 1k
vsel sel_drive 0 {vddpix}
rsel sel_drive sel 1k
vovf ovf_drive 0 pulse({vddpix} {vovb_level} 400n 2n 2n 5298n 10u)
rovf ovf_drive ovf 1k
vclamp clamp_drive 0 pulse(0 {clamp_level} 0 2n 2n 898n 10u)
rclamp clamp_drive clamp 1k
vaz az_drive 0 pwl(0 {vdd} 800n {vdd} 802n 0 5800n 0 5802n {vdd} 6100n {vdd} 6102n 0 6900n 0 6902n {vdd} 10u {vdd}) r=0
vlr lr_drive 0 pulse({vdd} 0 500n 2n 2n 5698n 10u)
raz az_drive az 1k
rlr lr_drive lr 1k
vhh hh_drive 0 pulse(0 {vdd} 4400n 2n 2n 1198n 10u)
rhh hh_drive hh 1k
vcmp cmp_drive 0 pulse(0 {vdd} 5300n 2n 2n 498n 10u)
rcmp cmp_drive cmp 1k
vhl hl_drive 0 pulse(0 {vdd} 6300n 2n 2n 498n 10u)
rhl hl_drive hl 1k
vlgo lgo_drive 0 pulse(0 {vdd} 6200n 2n 2n 3798n 10u)
rlgo lgo_drive lgo 1k

* calibration port at the mid code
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

* rows: settle, dark, dark with the charge step, mid, saturating, 100 and 1000 times the low-gain well
vphoto photo 0 pwl(0 0 30u 0 30.002u {i_mid * 1e9} 40u {i_mid * 1e9} 40.002u {i_sat * 1e9} 50u {i_sat * 1e9}
+ 50.002u {i_hundred * 1e9} 60u {i_hundred * 1e9} 60.002u {i_thousand * 1e9} 70u {i_thousand * 1e9})
bpd pd 0 i = v(photo) * 1e-9 * 0.5 * (1 + tanh((v(pd) - 0.1) / 0.025))

* the charge step: 0.25 fC drawn from pd 10 ns after RST opens, about 20 mV on the photodiode
istep pd 0 pwl(0 0 20.61u 0 20.611u 25n 20.621u 25n 20.622u 0)

xcolumn vddpix vdda 0 rst sel ovf vrst pd az hh hl lgo cmp cal trim4 trim3 trim2 trim1 trim0 spare vrefs vthr out gain bias_ok clamp lr column
cload out 0 2p

.option method=trap reltol=1e-4

.control
set num_threads=1
save v(out) v(gain) v(pd) v(xcolumn.col) v(xcolumn.xstage.xsampler.held_high) v(xcolumn.xstage.xsampler.held_low) v(vrefs) v(vthr)
tran 1n 70u 0 5n

* photodiode just before the reference sample, without and with the step
meas tran pd_dark find v(pd) at=10.79u
meas tran pd_step find v(pd) at=20.79u

* high-gain readings held at clock 56, and the dark reading at the output
meas tran held_dark find v(xcolumn.xstage.xsampler.held_high) at=19.5u
meas tran held_step find v(xcolumn.xstage.xsampler.held_high) at=29.5u
meas tran out_dark find v(out) at=19.5u
meas tran low_dark find v(xcolumn.xstage.xsampler.held_low) at=19.5u
meas tran gain_dark find v(gain) at=19.5u
meas tran vrefs_level find v(vrefs) at=19.5u
meas tran vthr_level find v(vthr) at=19.5u

* black sun: column at the reference sample, high-gain reading, flag and output. The model's run of
* this deck ends before these rows.
meas tran column_mid find v(xcolumn.col) at=30.79u
meas tran column_sat find v(xcolumn.col) at=40.79u
meas tran column_hundred find v(xcolumn.col) at=50.79u
meas tran column_thousand find v(xcolumn.col) at=60.79u
meas tran column_dark find v(xcolumn.col) at=10.79u
meas tran held_mid find v(xcolumn.xstage.xsampler.held_high) at=39.5u
meas tran held_sat find v(xcolumn.xstage.xsampler.held_high) at=49.5u
meas tran held_hundred find v(xcolumn.xstage.xsampler.held_high) at=59.5u
meas tran held_thousand find v(xcolumn.xstage.xsampler.held_high) at=69.5u
meas tran gain_mid find v(gain) at=39.5u
meas tran gain_sat find v(gain) at=49.5u
meas tran gain_hundred find v(gain) at=59.5u
meas tran gain_thousand find v(gain) at=69.5u
meas tran out_mid find v(out) at=39.5u
meas tran out_sat find v(out) at=49.5u
meas tran out_hundred find v(out) at=59.5u
meas tran out_thousand find v(out) at=69.5u
.endc
.end
