bias start-up from 0 V, both supply orders and two ramp times

.include ../build/netlist/pixel.spice

* one column per case, each with its own supplies
.subckt case vss tpix=0 tva=0 tramp=1u tend=2.05m
vpix vddpix vss pwl(0 0 {tpix+10n} 0 {tpix+10n+tramp} {vddpix})
va vdda vss pwl(0 0 {tva+10n} 0 {tva+10n+tramp} {vdd})
vreset vrstd vss pwl(0 0 {tpix+10n} 0 {tpix+10n+tramp} 1.5)
rreset vrstd vrst 1k

vbias vddpix vddbias 0
xbias vddbias vss vbn vbc ib_ota ib_buf ib_cmp ib_trim bias

vcolumn col sink 0
xsource sink vbn vbc vss column_source
ccolumn col vss 1p

* reset follows the supply and is released 10 us before the end, select stays on
vrsts rstd vss pwl(0 0 {tpix+10n} 0 {tpix+10n+tramp} {vddpix} {tend-10u} {vddpix} {tend-10u+2n} 0)
rrst rstd rst 1k
rsel vddpix sel 1k
rovf vddpix ovf 1k
xpixel vddpix vss vrst rst ovf sel pd ofd col pixel
cphotodiode pd vss 2f
coverflow ofd vss 2f

* receiving ends of the bias currents
vota vdda ota 0
xota ib_ota ib_ota ota vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
vbuf vdda buf 0
xbuf ib_buf ib_buf buf vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
vcmp vdda cmp 0
xcmp ib_cmp ib_cmp cmp vdda sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
vtrim vdda trim 0
xtrim ib_trim ib_trim trim vdda sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
cota ib_ota vss 50f
cbuf ib_buf vss 50f
ccmp ib_cmp vss 50f
ctrim ib_trim vss 50f
.ends case

* the second supply starts 10 us after the first has settled
xvddpix_first_1us 0 case tpix=0 tva=11u tramp=1u
xvdda_first_1us 0 case tpix=11u tva=0 tramp=1u
xvddpix_first_1ms 0 case tpix=0 tva=1.01m tramp=1m
xvdda_first_1ms 0 case tpix=1.01m tva=0 tramp=1m

.control
set num_threads=1
save v.xvddpix_first_1us.vcolumn#branch v.xvddpix_first_1us.vbias#branch v.xvddpix_first_1us.vota#branch v.xvddpix_first_1us.vbuf#branch v.xvddpix_first_1us.vcmp#branch v.xvddpix_first_1us.vtrim#branch
+ v.xvdda_first_1us.vcolumn#branch v.xvdda_first_1us.vbias#branch v.xvdda_first_1us.vota#branch v.xvdda_first_1us.vbuf#branch v.xvdda_first_1us.vcmp#branch v.xvdda_first_1us.vtrim#branch
+ v.xvddpix_first_1ms.vcolumn#branch v.xvddpix_first_1ms.vbias#branch v.xvddpix_first_1ms.vota#branch v.xvddpix_first_1ms.vbuf#branch v.xvddpix_first_1ms.vcmp#branch v.xvddpix_first_1ms.vtrim#branch
+ v.xvdda_first_1ms.vcolumn#branch v.xvdda_first_1ms.vbias#branch v.xvdda_first_1ms.vota#branch v.xvdda_first_1ms.vbuf#branch v.xvdda_first_1ms.vcmp#branch v.xvdda_first_1ms.vtrim#branch
+ xvddpix_first_1us.col xvdda_first_1us.col xvddpix_first_1ms.col xvdda_first_1ms.col
tran 1u 2.05m uic

* values at the last time point, in uA
let last = length(time) - 1
foreach case vddpix_first_1us vdda_first_1us vddpix_first_1ms vdda_first_1ms
  let column = v.x{$case}.vcolumn#branch[last] * 1e6
  let own = v.x{$case}.vbias#branch[last] * 1e6
  let ota = v.x{$case}.vota#branch[last] * 1e6
  let buf = v.x{$case}.vbuf#branch[last] * 1e6
  let cmp = v.x{$case}.vcmp#branch[last] * 1e6
  let trim = v.x{$case}.vtrim#branch[last] * 1e6
  let level = x{$case}.col[last]
  echo column_ua_$case = $&column
  echo bias_ua_$case = $&own
  echo ib_ota_ua_$case = $&ota
  echo ib_buf_ua_$case = $&buf
  echo ib_cmp_ua_$case = $&cmp
  echo ib_trim_ua_$case = $&trim
  echo column_v_$case = $&level
end
.endc
.end
