bias reference: start-up in both supply orders, and the supply detectors' thresholds on slow ramps

* the bias block alone, its currents returned to vdda, bias_ok with the column's wire load
.subckt case vss vddpix vdda
vreturn vdda returned 0
xbias vddpix vss vbn vbc returned returned returned returned vdda bias_ok bias
cbias_ok bias_ok vss 20f
.ends case

* start-up from 0 V, the second supply 10 us after the first
vpix_vdda_first pix_vdda_first 0 pwl(0 0 11u 0 12u {vddpix})
va_vdda_first a_vdda_first 0 pwl(0 0 1u {vdd})
xvdda_first 0 pix_vdda_first a_vdda_first case
vpix_vddpix_first pix_vddpix_first 0 pwl(0 0 1u {vddpix})
va_vddpix_first a_vddpix_first 0 pwl(0 0 11u 0 12u {vdd})
xvddpix_first 0 pix_vddpix_first a_vddpix_first case

* slow ramps of one supply at 1 mV/us, up and back down, with the other at the corner's level
vpix_vdda_ramp pix_vdda_ramp 0 {vddpix}
va_vdda_ramp a_vdda_ramp 0 pwl(0 1.45 50u 1.45 300u 1.70 450u 1.70 700u 1.45)
xvdda_ramp 0 pix_vdda_ramp a_vdda_ramp case
vpix_vddpix_ramp pix_vddpix_ramp 0 pwl(0 2.70 50u 2.70 400u 3.10 450u 3.10 700u 2.70)
va_vddpix_ramp a_vddpix_ramp 0 {vdd}
xvddpix_ramp 0 pix_vddpix_ramp a_vddpix_ramp case

.control
set num_threads=1
set wr_singlescale
save pix_vdda_first a_vdda_first xvdda_first.xbias.bg xvdda_first.bias_ok
+ pix_vddpix_first a_vddpix_first xvddpix_first.xbias.bg xvddpix_first.bias_ok
+ pix_vdda_ramp a_vdda_ramp xvdda_ramp.xbias.vdda_bad xvdda_ramp.bias_ok
+ pix_vddpix_ramp a_vddpix_ramp xvddpix_ramp.xbias.pixel_bad xvddpix_ramp.bias_ok
+ vpix_vddpix_first#branch va_vddpix_first#branch v.xvddpix_first.vreturn#branch
tran 0.2u 700u

* the block's own current from each supply at the end, both supplies at the corner's levels
let last = length(time) - 1
let own_vddpix = -vpix_vddpix_first#branch[last] * 1e6
let own_vdda = (-va_vddpix_first#branch[last] - v.xvddpix_first.vreturn#branch[last]) * 1e6
echo bias_vddpix_ua = $&own_vddpix
echo bias_vdda_ua = $&own_vdda

* tables for benches/bias_reference.tcl: time, vddpix, vdda, then the case's own nodes
wrdata start_vdda_first.txt pix_vdda_first a_vdda_first xvdda_first.xbias.bg xvdda_first.bias_ok
wrdata start_vddpix_first.txt pix_vddpix_first a_vddpix_first xvddpix_first.xbias.bg xvddpix_first.bias_ok
wrdata ramp_vdda.txt pix_vdda_ramp a_vdda_ramp xvdda_ramp.xbias.vdda_bad xvdda_ramp.bias_ok
wrdata ramp_vddpix.txt pix_vddpix_ramp a_vddpix_ramp xvddpix_ramp.xbias.pixel_bad xvddpix_ramp.bias_ok
.endc
.end
