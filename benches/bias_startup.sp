bias start-up from 0 V and bias_ok, both supply orders and three ramp times

.include ../spice/stage.sp

* one column per case, built from its blocks with a meter on the column line, each with its own supplies
.subckt case vss tpix=0 tva=0 tramp=1u tend=2.2m
vpix vddpix vss pwl(0 0 {tpix+10n} 0 {tpix+10n+tramp} {vddpix})
va vdda vss pwl(0 0 {tva+10n} 0 {tva+10n+tramp} {vdd})
vreset vrstd vss pwl(0 0 {tpix+10n} 0 {tpix+10n+tramp} 1.5)
rreset vrstd vrst 1k

vbias vddpix vddbias 0
vbias_vdda vdda vddabias 0
xbias vddbias vss vbn vbc ib_ota ib_buf ib_cmp ib_trim vddabias bias_ok bias
cbias_ok bias_ok vss 20f
vcolumn col sink 0
xsource sink vbn vbc vss vddpix vss column_source

* reset follows the supply and is released 10 us before the end, select stays on
vrsts rstd vss pwl(0 0 {tpix+10n} 0 {tpix+10n+tramp} {vddpix} {tend-10u} {vddpix} {tend-10u+2n} 0)
rrst rstd rst 1k
rsel vddpix sel 1k
rovf vddpix ovf 1k

* column phases parked with auto-zero closed, references that follow VDDA
vrefs_drive refs_drive vss pwl(0 0 {tva+10n} 0 {tva+10n+tramp} 0.4)
rrefs refs_drive vrefs 1k
vthr_drive thr_drive vss pwl(0 0 {tva+10n} 0 {tva+10n+tramp} 0.60)
rthr thr_drive vthr 1k
raz vdda az 1k
rhh vss hh 1k
rhl vss hl 1k
rlgo vss lgo 1k
rlr vss lr 1k
rcmp vss cmp 1k
rcal vss cal 1k
rtrim4 vdda trim4 1k
rtrim3 vss trim3 1k
rtrim2 vss trim2 1k
rtrim1 vss trim1 1k
rtrim0 vss trim0 1k
rspare vss spare 1k

* receiving ends of the bias currents, metered
vota vdda vdda_ota 0
vbuf vdda vdda_buf 0
vcore vdda vdda_core 0
xcore vddpix vdda_core vss vrst rst ovf sel pd ofd col cin vthr cmp cal trim4 trim3 trim2 trim1 trim0 spare ib_cmp ib_trim gain core
xstage vdda_ota vss col vrefs vthr az hh hl lgo lr gain ib_ota mux cin stage
xbuffer vdda_buf vss mux out out ib_buf buffer
ccolumn col vss 1p
cload out vss 2p
.ends case

* one case at a time, each ended once its figures are taken; the second supply starts 10 us after
* the first has settled
xcase 0 case

.control
set num_threads=1
set wr_singlescale

* supply delays, ramps and ends; the fast ramps end about 270 us after the latest bias_ok that bias_ok_rise allows
set tpix = ( 0 11u 0 20u 0 1.01m )
set tva = ( 11u 0 20u 0 1.01m 0 )
set tramp = ( 1u 1u 10u 10u 1m 1m )
set tend = ( 400u 400u 400u 400u 2.2m 2.2m )
let index = 1
foreach case vddpix_first_1us vdda_first_1us vddpix_first_10us vdda_first_10us vddpix_first_1ms vdda_first_1ms
  alterparam case tpix=$tpix[$&index]
  alterparam case tva=$tva[$&index]
  alterparam case tramp=$tramp[$&index]
  alterparam case tend=$tend[$&index]
  reset
  save v.xcase.vcolumn#branch v.xcase.vbias#branch v.xcase.vbias_vdda#branch v.xcase.vota#branch v.xcase.vbuf#branch v.xcase.vcore#branch
  + xcase.col xcase.vddpix xcase.vdda xcase.bias_ok
  tran 1u $tend[$&index] uic

  * values at the last time point, in uA
  let last = length(time) - 1
  let column = v.xcase.vcolumn#branch[last] * 1e6
  let own = v.xcase.vbias#branch[last] * 1e6
  let own_vdda = v.xcase.vbias_vdda#branch[last] * 1e6
  let ota = v.xcase.vota#branch[last] * 1e6
  let buf = v.xcase.vbuf#branch[last] * 1e6
  let core = v.xcase.vcore#branch[last] * 1e6
  let level = xcase.col[last]
  echo column_ua_$case = $&column
  echo bias_ua_$case = $&own
  echo bias_vdda_ua_$case = $&own_vdda
  echo stage_ua_$case = $&ota
  echo buffer_ua_$case = $&buf
  echo core_vdda_ua_$case = $&core
  echo column_v_$case = $&level

  * supplies, bias_ok and the column current for benches/bias_startup.tcl
  wrdata ok_{$case}.txt xcase.vddpix xcase.vdda xcase.bias_ok v.xcase.vcolumn#branch
  destroy all
  let index = index + 1
end
.endc
.end
