* ota_loop: stage OTA with its sampler, loop broken for ac between the summing node and the OTA

.param az_on=0 hh_on=0 level=0.4

vdda vdda 0 {vdd}
vddpix vddpix 0 {vddpix}

* bias, with the comparator and trim outputs parked on vdda
xbias vddpix 0 vbn vbc ib_ota ib_buf ib_cmp ib_trim vdda bias_ok bias
vpark_cmp ib_cmp vdda 0
vpark_trim ib_trim vdda 0

* references, column and controls
vvrefs vrefs_drive 0 0.4
rvrefs vrefs_drive vrefs 1k
vvthr vthr_drive 0 0.60
rvthr vthr_drive vthr 1k
vcol col_drive 0 1.3
rcol col_drive col 1k
ccol col 0 1p
vaz az_drive 0 {vdd * az_on}
raz az_drive az 1k
vhh hh_drive 0 {vdd * hh_on}
rhh hh_drive hh 1k
vlow low_drive 0 0
rhl low_drive hl 1k
rlgo low_drive lgo 1k
rlr low_drive lr 1k
rgain low_drive gain 1k

* stage as in the column, with the OTA input taken off the summing node
xota vdda 0 vrefs inn out ib_ota ota
xsampler vdda 0 col sum out vrefs vthr az hh hl lgo gain mux lr sampler
lbreak sum inn 1e9
cinject inn test 1
vtest test 0 dc 0 ac 1

* the summing node floats at dc once az opens: a very large resistor with an offset sets the output level
vlevel sum level_set {0.4 - level}
rlevel level_set out 1g

* loads: a buffer input on out in place of the comparator, the output buffer on mux
xload vdda 0 out load_out load_out ib_load buffer
iload ib_load 0 1u
cload_out load_out 0 2p
xbuffer vdda 0 mux buffer_out buffer_out ib_buf buffer
cbuffer_out buffer_out 0 2p
cmux mux 0 20f

.control
set num_threads=1
save v(sum) v(inn) v(out)
* autozero at 0.4 V, then amplifying into the hold capacitor at 0.4 V and 0.9 V
let index = 0
foreach level 0.4 0.4 0.9
  if index eq 0
    alterparam az_on=1
    alterparam hh_on=0
  else
    alterparam az_on=0
    alterparam hh_on=1
  end
  alterparam level=$level
  reset
  op
  let output_error = (v(out) - $level) * 1e3
  echo "output_error_mv_$&index = $&output_error"
  ac dec 200 10 1g
  let loop_gain = -v(sum) / v(inn)
  wrdata loop_$&index loop_gain
  let index = index + 1
  destroy all
end
.endc
.end
