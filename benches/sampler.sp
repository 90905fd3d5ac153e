* sampler: 0.9 V held on both hold capacitors, approached from 0.4 V and from 1.3 V

vdda vdda 0 {vdd}
vddpix vddpix 0 {vddpix}

* bias for the output buffer, with the other outputs parked on vdda
xbias vddpix 0 vbn vbc ib_ota ib_buf ib_cmp ib_trim vdda bias_ok bias
vpark_ota ib_ota vdda 0
vpark_cmp ib_cmp vdda 0
vpark_trim ib_trim vdda 0

* the source on out stands in for the OTA, the one on sum for its virtual ground
vout out_drive 0 pwl(0 0.4 1.5u 0.4 1.502u 0.9 4.5u 0.9 4.502u 1.3 5.5u 1.3 5.502u 0.9 9u 0.9)
rout out_drive out 1k
vsum sum_drive 0 0.4
rsum sum_drive sum 1k
vvrefs vrefs_drive 0 0.4
rvrefs vrefs_drive vrefs 1k
vvthr vthr_drive 0 0.60
rvthr vthr_drive vthr 1k
vcol col_drive 0 1.3
rcol col_drive col 1k

* precharge each capacitor in turn (hl closes only while hh is open), then a 0.7 us hh window and a 0.5 us hl window
vhh hh_drive 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 2u 0 2.002u {vdd} 2.7u {vdd} 2.702u 0
+ 4.5u 0 4.502u {vdd} 5u {vdd} 5.002u 0 6u 0 6.002u {vdd} 6.7u {vdd} 6.702u 0)
rhh hh_drive hh 1k
vhl hl_drive 0 pwl(0 0 1.01u 0 1.012u {vdd} 1.45u {vdd} 1.452u 0 2.8u 0 2.802u {vdd} 3.3u {vdd} 3.302u 0
+ 5.01u 0 5.012u {vdd} 5.45u {vdd} 5.452u 0 6.8u 0 6.802u {vdd} 7.3u {vdd} 7.302u 0)
rhl hl_drive hl 1k
vlow low_drive 0 0
raz low_drive az 1k
rlgo low_drive lgo 1k
rlr low_drive lr 1k
rgain low_drive gain 1k

xsampler vdda 0 col sum out vrefs vthr az hh hl lgo gain mux lr sampler
xbuffer vdda 0 mux buffer_out buffer_out ib_buf buffer
cbuffer_out buffer_out 0 2p
cmux mux 0 20f

.control
set num_threads=1
save v(xsampler.held_high) v(xsampler.held_low) v(out)
tran 1n 8.5u 0 2n

* held values read 0.5 us after each window closes
let at_high_below = (time gt 3.1u) and (time lt 3.2u)
let at_low_below = (time gt 3.7u) and (time lt 3.8u)
let at_high_above = (time gt 7.1u) and (time lt 7.2u)
let at_low_above = (time gt 7.7u) and (time lt 7.8u)
let high_below = mean(v(xsampler.held_high) * at_high_below) / mean(at_high_below)
let low_below = mean(v(xsampler.held_low) * at_low_below) / mean(at_low_below)
let high_above = mean(v(xsampler.held_high) * at_high_above) / mean(at_high_above)
let low_above = mean(v(xsampler.held_low) * at_low_above) / mean(at_low_above)
let hold_below = (high_below - 0.9) * 1e3
let hold_above = (high_above - 0.9) * 1e3
let hold_low_below = (low_below - 0.9) * 1e3
let hold_low_above = (low_above - 0.9) * 1e3
echo "hold_below_mv = $&hold_below"
echo "hold_above_mv = $&hold_above"
echo "hold_low_below_mv = $&hold_low_below"
echo "hold_low_above_mv = $&hold_low_above"
.endc
.end
