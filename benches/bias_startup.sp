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
xsource sink vbn vbc vss column_source

* reset follows the supply and is released 10 us before the end, select stays on
vrsts rstd vss pwl(0 0 {tpix+10n} 0 {tpix+10n+tramp} {vddpix} {tend-10u} {vddpix} {tend-10u+2n} 0)
rrst rstd rst 1k
rsel vddpix sel 1k
rovf vddpix ovf 1k

* column phases parked with auto-zero closed, references that follow VDDA
vrefs_drive refs_drive vss pwl(0 0 {tva+10n} 0 {tva+10n+tramp} 0.4)
rrefs refs_drive vrefs 1k
vthr_drive thr_drive vss pwl(0 0 {tva+10n} 0 {tva+10n+tramp} 0.65)
rthr thr_drive vthr 1k
raz vdda az 1k
rhh vss hh 1k
rhl vss hl 1k
rlgo vss lgo 1k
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
xstage vdda_ota vss col vrefs vthr az hh hl lgo gain ib_ota mux cin stage
xbuffer vdda_buf vss mux out out ib_buf buffer
ccolumn col vss 1p
cload out vss 2p
.ends case

* the second supply starts 10 us after the first has settled
xvddpix_first_1us 0 case tpix=0 tva=11u tramp=1u
xvdda_first_1us 0 case tpix=11u tva=0 tramp=1u
xvddpix_first_10us 0 case tpix=0 tva=20u tramp=10u
xvdda_first_10us 0 case tpix=20u tva=0 tramp=10u
xvddpix_first_1ms 0 case tpix=0 tva=1.01m tramp=1m
xvdda_first_1ms 0 case tpix=1.01m tva=0 tramp=1m

.control
set num_threads=1
set wr_singlescale
save v.xvddpix_first_1us.vcolumn#branch v.xvddpix_first_1us.vbias#branch v.xvddpix_first_1us.vbias_vdda#branch v.xvddpix_first_1us.vota#branch v.xvddpix_first_1us.vbuf#branch v.xvddpix_first_1us.vcore#branch
+ v.xvdda_first_1us.vcolumn#branch v.xvdda_first_1us.vbias#branch v.xvdda_first_1us.vbias_vdda#branch v.xvdda_first_1us.vota#branch v.xvdda_first_1us.vbuf#branch v.xvdda_first_1us.vcore#branch
+ v.xvddpix_first_10us.vcolumn#branch v.xvddpix_first_10us.vbias#branch v.xvddpix_first_10us.vbias_vdda#branch v.xvddpix_first_10us.vota#branch v.xvddpix_first_10us.vbuf#branch v.xvddpix_first_10us.vcore#branch
+ v.xvdda_first_10us.vcolumn#branch v.xvdda_first_10us.vbias#branch v.xvdda_first_10us.vbias_vdda#branch v.xvdda_first_10us.vota#branch v.xvdda_first_10us.vbuf#branch v.xvdda_first_10us.vcore#branch
+ v.xvddpix_first_1ms.vcolumn#branch v.xvddpix_first_1ms.vbias#branch v.xvddpix_first_1ms.vbias_vdda#branch v.xvddpix_first_1ms.vota#branch v.xvddpix_first_1ms.vbuf#branch v.xvddpix_first_1ms.vcore#branch
+ v.xvdda_first_1ms.vcolumn#branch v.xvdda_first_1ms.vbias#branch v.xvdda_first_1ms.vbias_vdda#branch v.xvdda_first_1ms.vota#branch v.xvdda_first_1ms.vbuf#branch v.xvdda_first_1ms.vcore#branch
+ xvddpix_first_1us.col xvdda_first_1us.col xvddpix_first_10us.col xvdda_first_10us.col xvddpix_first_1ms.col xvdda_first_1ms.col
+ xvddpix_first_1us.vddpix xvddpix_first_1us.vdda xvddpix_first_1us.bias_ok
+ xvdda_first_1us.vddpix xvdda_first_1us.vdda xvdda_first_1us.bias_ok
+ xvddpix_first_10us.vddpix xvddpix_first_10us.vdda xvddpix_first_10us.bias_ok
+ xvdda_first_10us.vddpix xvdda_first_10us.vdda xvdda_first_10us.bias_ok
+ xvddpix_first_1ms.vddpix xvddpix_first_1ms.vdda xvddpix_first_1ms.bias_ok
+ xvdda_first_1ms.vddpix xvdda_first_1ms.vdda xvdda_first_1ms.bias_ok
tran 1u 2.2m uic

* values at the last time point, in uA
let last = length(time) - 1
foreach case vddpix_first_1us vdda_first_1us vddpix_first_10us vdda_first_10us vddpix_first_1ms vdda_first_1ms
  let column = v.x{$case}.vcolumn#branch[last] * 1e6
  let own = v.x{$case}.vbias#branch[last] * 1e6
  let own_vdda = v.x{$case}.vbias_vdda#branch[last] * 1e6
  let ota = v.x{$case}.vota#branch[last] * 1e6
  let buf = v.x{$case}.vbuf#branch[last] * 1e6
  let core = v.x{$case}.vcore#branch[last] * 1e6
  let level = x{$case}.col[last]
  echo column_ua_$case = $&column
  echo bias_ua_$case = $&own
  echo bias_vdda_ua_$case = $&own_vdda
  echo stage_ua_$case = $&ota
  echo buffer_ua_$case = $&buf
  echo core_vdda_ua_$case = $&core
  echo column_v_$case = $&level

  * supplies, bias_ok and the column current for benches/bias_startup.tcl
  wrdata ok_{$case}.txt x{$case}.vddpix x{$case}.vdda x{$case}.bias_ok v.x{$case}.vcolumn#branch
end
.endc
.end
