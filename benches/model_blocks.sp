model parameters from the blocks: pixel and column source at the row timing, stage and buffer on a driven column line

.include ../spice/stage.sp

* photocurrents from the full wells at the corner being run, which benches/model.tcl measures with
* full_well.sp and writes over these design values
.param well_high = 5.91f well_low = 114.2f
.param i_high = {0.45 * well_high / 5.0u}
.param i_low = {0.5 * well_low / 5.5u}
.param vrst_level = 1.5 vovb_level = 1.50 vrefs_level = 0.40 vthr_level = 0.60

* column line of the stage: reset level, fall in the lit rows and slopes of the ramp rows
.param column_level = 1.25 column_fall = 0.2 column_bottom = 0
.param high_slope = 40k low_slope = 100k

* supplies and references
vvddpix vddpix 0 {vddpix}
vvdda vdda 0 {vdd}
vvrst vrst_drive 0 {vrst_level}
rvrst vrst_drive vrst 1k
vvrefs vrefs_drive 0 {vrefs_level}
rvrefs vrefs_drive vrefs 1k
vvthr vthr_drive 0 {vthr_level}
rvthr vthr_drive vthr 1k
vlow drive_low 0 0
vhigh drive_high 0 {vdd}
vpixel_high pixel_high 0 {vddpix}

* one bias for both halves, as in the column
xbias vddpix 0 vbn vbc ib_ota ib_buf ib_cmp ib_trim vdda bias_ok bias
cbias_ota ib_ota 0 50f
cbias_buffer ib_buf 0 50f
cbias_comparator ib_cmp 0 50f
cbias_trim ib_trim 0 50f

* pixel half: the core with its comparator at the mid code on the readout's stage output, strobed as
* in the row cycle, the column source, and the column line loaded by its wire and by C_S into the
* stage's virtual ground. Rows: settle, dark, high gain, low gain, then dark.
vrst rst_drive 0 pulse(0 {vddpix} 0 2n 2n 598n 10u)
rrst rst_drive rst 1k
rsel pixel_high sel 1k
vovf ovf_drive 0 pulse({vddpix} {vovb_level} 400n 2n 2n 5298n 10u)
rovf ovf_drive ovf 1k
vcmp cmp_drive 0 pulse(0 {vdd} 5300n 2n 2n 498n 10u)
rcmp cmp_drive cmp 1k
xcore vddpix vdda 0 vrst rst ovf sel pd ofd col stage_out vthr cmp drive_low drive_high drive_low drive_low drive_low
+ drive_low drive_low ib_cmp ib_trim flag core
cflag flag 0 20f
xsource col vbn vbc 0 vddpix clamp_off column_source
vclamp_off clamp_off 0 0
ccolumn col 0 1p
csampling col 0 0.62p
vpd_meter pd pd_source 0
ipd pd_source 0 pwl(0 0 20u 0 20.002u {i_high} 30u {i_high} 30.002u {i_low} 40u {i_low} 40.002u 0)

* readout half: the column line driven through the follower's output resistance at dark. The column
* moves only after az opens at clock 8, and stays where it is through the stage's reset at clocks 58 to
* 61, so C_S's reference is the reset level and C_L's too. Rows, with gain set at clock 53 as the
* comparator would set it:
*   0 settle, gain 0
*   1 dark, gain 0
*   2 column fallen by column_fall before hh closes, gain 0
*   3 column falling at high_slope through the high-gain sample, gain 0
*   4, 5 dark, gain 1
*   6, 7 column fallen by column_fall before hl closes, gain 1
*   8, 9 column fallen by column_fall, then falling at low_slope from the stage's reset to the end of
*     the low-gain sample, gain 1
*   10, 11 column at column_bottom, gain 1
* The low-gain readings of rows 5, 7, 9 and 11 are each taken after a row with the same low-gain level,
* since C_HL starts each sample from the previous row's level, and row 6 gives the step from the dark level.
vcolumn column_drive 0 pwl(0 {column_level} 20.9u {column_level} 24u {column_level - column_fall}
+ 30.1u {column_level - column_fall} 30.2u {column_level} 30.9u {column_level} 36u {column_level - 5.1u * high_slope}
+ 40.1u {column_level - 5.1u * high_slope} 40.2u {column_level} 60.9u {column_level} 64u {column_level - column_fall}
+ 70.1u {column_level - column_fall} 70.2u {column_level} 70.9u {column_level} 74u {column_level - column_fall}
+ 80.1u {column_level - column_fall} 80.2u {column_level} 80.9u {column_level} 84u {column_level - column_fall}
+ 86.1u {column_level - column_fall} 86.8u {column_level - column_fall - 0.7u * low_slope}
+ 90.1u {column_level - column_fall - 0.7u * low_slope} 90.2u {column_level} 90.9u {column_level} 94u {column_level - column_fall}
+ 96.1u {column_level - column_fall} 96.8u {column_level - column_fall - 0.7u * low_slope}
+ 100.1u {column_level - column_fall - 0.7u * low_slope} 100.2u {column_level} 100.9u {column_level} 101.9u {column_bottom}
+ 110.1u {column_bottom} 110.2u {column_level} 110.9u {column_level} 111.9u {column_bottom} 120u {column_bottom})
rcolumn column_drive readout_col 22k
creadout_column readout_col 0 1p
vgain gain_drive 0 pwl(0 0 45.33u 0 45.332u {vdd})
rgain gain_drive gain 1k
vaz az_drive 0 pwl(0 {vdd} 0.8u {vdd} 0.802u 0 5.8u 0 5.802u {vdd} 6.1u {vdd} 6.102u 0 6.9u 0 6.902u {vdd}
+ 10.8u {vdd} 10.802u 0 15.8u 0 15.802u {vdd} 16.1u {vdd} 16.102u 0 16.9u 0 16.902u {vdd}
+ 20.8u {vdd} 20.802u 0 25.8u 0 25.802u {vdd} 26.1u {vdd} 26.102u 0 26.9u 0 26.902u {vdd}
+ 30.8u {vdd} 30.802u 0 35.8u 0 35.802u {vdd} 36.1u {vdd} 36.102u 0 36.9u 0 36.902u {vdd}
+ 40.8u {vdd} 40.802u 0 45.8u 0 45.802u {vdd} 46.1u {vdd} 46.102u 0 46.9u 0 46.902u {vdd}
+ 50.8u {vdd} 50.802u 0 55.8u 0 55.802u {vdd} 56.1u {vdd} 56.102u 0 56.9u 0 56.902u {vdd}
+ 60.8u {vdd} 60.802u 0 65.8u 0 65.802u {vdd} 66.1u {vdd} 66.102u 0 66.9u 0 66.902u {vdd}
+ 70.8u {vdd} 70.802u 0 75.8u 0 75.802u {vdd} 76.1u {vdd} 76.102u 0 76.9u 0 76.902u {vdd}
+ 80.8u {vdd} 80.802u 0 85.8u 0 85.802u {vdd} 86.1u {vdd} 86.102u 0 86.9u 0 86.902u {vdd}
+ 90.8u {vdd} 90.802u 0 95.8u 0 95.802u {vdd} 96.1u {vdd} 96.102u 0 96.9u 0 96.902u {vdd}
+ 100.8u {vdd} 100.802u 0 105.8u 0 105.802u {vdd} 106.1u {vdd} 106.102u 0 106.9u 0 106.902u {vdd}
+ 110.8u {vdd} 110.802u 0 115.8u 0 115.802u {vdd} 116.1u {vdd} 116.102u 0 116.9u 0 116.902u {vdd})
raz az_drive az 1k
vhh hh_drive 0 pulse(0 {vdd} 4400n 2n 2n 1198n 10u)
rhh hh_drive hh 1k
vhl hl_drive 0 pwl(0 0 6.3u 0 6.302u {vdd} 6.8u {vdd} 6.802u 0 16.3u 0 16.302u {vdd} 16.8u {vdd} 16.802u 0
+ 26.3u 0 26.302u {vdd} 26.8u {vdd} 26.802u 0 36.3u 0 36.302u {vdd} 36.8u {vdd} 36.802u 0
+ 46.3u 0 46.302u {vdd} 46.8u {vdd} 46.802u 0 56.3u 0 56.302u {vdd} 56.8u {vdd} 56.802u 0
+ 66.3u 0 66.302u {vdd} 66.8u {vdd} 66.802u 0 76.3u 0 76.302u {vdd} 76.8u {vdd} 76.802u 0
+ 86.3u 0 86.302u {vdd} 86.8u {vdd} 86.802u 0 96.3u 0 96.302u {vdd} 96.8u {vdd} 96.802u 0
+ 106.3u 0 106.302u {vdd} 106.8u {vdd} 106.802u 0 116.3u 0 116.302u {vdd} 116.8u {vdd} 116.802u 0)
rhl hl_drive hl 1k
vlgo lgo_drive 0 pulse(0 {vdd} 6200n 2n 2n 3798n 10u)
rlgo lgo_drive lgo 1k
vlr lr_drive 0 pulse({vdd} 0 500n 2n 2n 5698n 10u)
rlr lr_drive lr 1k
xstage vdda 0 readout_col vrefs vthr az hh hl lgo lr gain ib_ota mux stage_out stage
xbuffer vdda 0 mux out out ib_buf buffer
cstage_out stage_out 0 20f
cmux mux 0 20f
cload out 0 2p

.option method=trap reltol=1e-4

.control
set num_threads=1
save v(pd) v(ofd) v(col) v(vrefs) v(vthr) v(readout_col) v(stage_out) v(out) v(xstage.xsampler.held_high)
+ v(xstage.xsampler.held_low) i(vpd_meter)
tran 1n 120u 0 5n
meas tran vrefs_level find v(vrefs) at=10u
meas tran vthr_level find v(vthr) at=10u

* pixel at dark: levels as az opens and through the integration, the start of the integration
* extrapolated from its last 2.6 us, and both nodes either side of the share as ovf opens
meas tran column_reset find v(col) at=10.5u
meas tran pd_reset find v(pd) at=10.5u
meas tran pd_dark_mid find v(pd) at=13u
meas tran pd_dark_end find v(pd) at=15.6u
meas tran column_dark_end find v(col) at=15.6u
let pd_dark_fall = (pd_dark_mid - pd_dark_end) / 2.6u
let pd_dark_start = pd_dark_end + pd_dark_fall * 5u
print pd_dark_fall pd_dark_start
meas tran pd_dark_before find v(pd) at=15.69u
meas tran ofd_dark_before find v(ofd) at=15.69u
meas tran pd_dark_shared find v(pd) at=15.75u

* pixel lit: the high-gain sample and the shared level at the low-gain sample, with their charges
meas tran charge_high integ i(vpd_meter) from=20.6u to=25.6u
meas tran pd_high_end find v(pd) at=25.6u
meas tran column_high_end find v(col) at=25.6u
meas tran charge_low integ i(vpd_meter) from=30.6u to=36.1u
meas tran pd_low_shared find v(pd) at=36.1u
meas tran pd_low_before find v(pd) at=35.69u
meas tran pd_dark_low find v(pd) at=16.1u

* readout: the stage output before the strobe, the held levels at clock 95, and the column's fall
* through each ramp
meas tran readout_reset find v(readout_col) at=10.5u
meas tran track_high_dark find v(stage_out) at=15.29u
meas tran held_high_dark find v(xstage.xsampler.held_high) at=19.5u
meas tran readout_high_static find v(readout_col) at=25.6u
meas tran held_high_static find v(xstage.xsampler.held_high) at=29.5u
meas tran readout_high_ramp find v(readout_col) at=35.6u
meas tran readout_high_before find v(readout_col) at=34.6u
meas tran held_high_ramp find v(xstage.xsampler.held_high) at=39.5u
meas tran held_low_dark find v(xstage.xsampler.held_low) at=59.5u
meas tran out_low_dark find v(out) at=59.5u
meas tran readout_low_static find v(readout_col) at=76.1u
meas tran held_low_static find v(xstage.xsampler.held_low) at=79.5u
meas tran held_low_first find v(xstage.xsampler.held_low) at=69.5u
let readout_high_fall = (readout_high_before - readout_high_ramp) / 1u
print readout_high_fall
meas tran readout_ramp_start find v(readout_col) at=96.1u
meas tran readout_ramp_end find v(readout_col) at=96.8u
meas tran held_low_ramp find v(xstage.xsampler.held_low) at=99.5u
meas tran held_low_top find v(xstage.xsampler.held_low) at=119.5u
meas tran out_top find v(out) at=119.5u
.endc
.end
