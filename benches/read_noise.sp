read noise at high gain, per static phase, reset kTC excluded

.param vrst_level = 1.5 vovb_level = 1.50 vrefs_level = 0.40 vthr_level = 0.60

vvddpix vddpix 0 {vddpix}
vvdda vdda 0 {vdd}
vvrst vrst_drive 0 {vrst_level}
rvrst vrst_drive vrst 1k
vvrefs vrefs_drive 0 {vrefs_level} ac 1
rvrefs vrefs_drive vrefs 1k
vvthr vthr_drive 0 {vthr_level}
rvthr vthr_drive vthr 1k
vlow low 0 0
vhigh high 0 {vdd}
vpixel_high pixel_high 0 {vddpix}
vovb ovb 0 {vovb_level}

* static phase levels, altered between the analyses. Az is closed and hh open when az opens at clock 8, and az
* is open and hh closed when hh opens at clock 56. RST stays on in both, with its noise left out: the
* photodiode's reset level is frozen from RST opening to the last sample and cancels, and a floating
* photodiode would integrate its junction's shot noise down to 30 kHz.
.csparam vdd_level = {vdd}
vaz az_drive 0 {vdd}
vhh hh_drive 0 0
rrst pixel_high rst 1k
rsel pixel_high sel 1k
rovf ovb ovf 1k
raz az_drive az 1k
rhh hh_drive hh 1k
rhl low hl 1k
rlgo low lgo 1k
rlr low lr 1k
rcmp low cmp 1k
rcal low cal 1k
rtrim4 high trim4 1k
rtrim3 low trim3 1k
rtrim2 low trim2 1k
rtrim1 low trim1 1k
rtrim0 low trim0 1k
rspare low spare 1k
rgain low gain 1k

* the column, built from its blocks so that the summing node is reachable; the comparator's own
* flag is left on its wire load and the mux is held on the high-gain reading. The core's blocks come
* from their schematics, whether or not the core is drawn, because the estimate is made on the
* schematic and reads the pixel switches by device.
.include ../build/netlist/pixel.spice
.include ../build/netlist/comparator.spice
.include ../build/netlist/trim_dac.spice
xbias vddpix 0 vbn vbc ib_ota ib_buf ib_cmp ib_trim vdda bias_ok bias
xsource col vbn vbc 0 vddpix clamp_off column_source
vclamp_off clamp_off 0 0
xpixel vddpix 0 vrst rst ovf sel pd ofd col pixel
xcomparator vdda 0 cin vthr cmp cal flag raise lower ib_cmp comparator
xtrim vdda 0 trim0 trim1 trim2 trim3 trim4 spare ib_trim raise lower trim_dac
xota vdda 0 vrefs sum cin ib_ota ota
xsampler vdda 0 col sum cin vrefs vthr az hh hl lgo gain mux lr sampler
xbuffer vdda 0 mux out out ib_buf buffer
ccolumn col 0 1p
cphotodiode pd 0 2f
coverflow ofd 0 2f
cstage cin 0 20f
cmux mux 0 20f
cflag flag 0 20f
cbias_ota ib_ota 0 50f
cbias_buffer ib_buf 0 50f
cbias_comparator ib_cmp 0 50f
cbias_trim ib_trim 0 50f
cload out 0 2p

* bench only: a DC path for the summing node while az is open, far below the band of interest. With 1T the
* leakage of the summing node railed the OTA at the operating point, so it is 1G.
rsum_dc sum cin 1G

* bench only: the charge frozen on the summing node when az opens, (C_S + C_O + C_F) v(sum) - C_S v(col)
* - C_O v(plate) - C_F v(cin), over C_S + C_O so that read_noise.tcl refers it to the output by (C_S + C_O) / C_F.
* The weights hold while C_S = C_F and C_O = 0.375 C_F.
.param offset_ratio = 0.375
.param frozen_scale = {1 / (1 + offset_ratio)}
efrozen_sum frozen_sum 0 sum 0 {(2 + offset_ratio) * frozen_scale}
efrozen_column frozen_column frozen_sum col 0 {-frozen_scale}
efrozen_plate frozen_plate frozen_column xsampler.plate 0 {-offset_ratio * frozen_scale}
efrozen frozen frozen_plate cin 0 {-frozen_scale}

.control
set num_threads=1

* on-resistance of the pixel switches and of the bias block's fully-on supply-good pull-downs,
* for a device that the kit gives negative or nan noise
op
print @m.xpixel.xm1.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xpixel.xm2.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xpixel.xm4.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xbias.xm82.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xbias.xm98.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xbias.xm109.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xbias.xm117.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xbias.xm125.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xbias.xm141.msky130_fd_pr__nfet_g5v0d10v5[gds] > switches.txt

* Double sampling 5 us apart cancels what is slower, so every phase is integrated from 30 kHz.

* auto-zero phase: column and the opening of az
noise v(col) vvrefs dec 20 30k 10g 1
print all > noise_column.txt
noise v(frozen) vvrefs dec 20 30k 10g 1
print all > noise_autozero.txt

* hold phase: the high-gain sample and the buffer
alter vaz dc=0
alter vhh dc=$&vdd_level
noise v(xsampler.held_high) vvrefs dec 20 30k 10g 1
print all > noise_hold.txt
noise v(out) vvrefs dec 20 30k 10g 1
print all > noise_buffer.txt
.endc
.end
