* buffer_loop: follower loop of the output buffer into 2 pF, broken for ac at the inverting input

.param level=0.4

vdda vdda 0 {vdd}
vddpix vddpix 0 {vddpix}

* bias, with the other outputs parked on vdda
xbias vddpix 0 vbn vbc ib_ota ib_buf ib_cmp ib_trim vdda bias_ok bias
vpark_ota ib_ota vdda 0
vpark_cmp ib_cmp vdda 0
vpark_trim ib_trim vdda 0

vlevel drive 0 {level}
rdrive drive inp 1k
xbuffer vdda 0 inp inn out ib_buf buffer
cload out 0 2p

* the inductor closes the loop for the operating point, the capacitor injects the test signal
lbreak out inn 1e9
cinject inn test 1
vtest test 0 dc 0 ac 1

.control
set num_threads=1
save v(out) v(inn)
let index = 0
foreach level 0.4 0.9
  alterparam level=$level
  reset
  op
  let follower_error = (v(out) - $level) * 1e3
  echo "follower_error_mv_$&index = $&follower_error"
  ac dec 200 10 1g
  let loop_gain = -v(out) / v(inn)
  wrdata loop_$&index loop_gain
  let index = index + 1
  destroy all
end
.endc
.end
