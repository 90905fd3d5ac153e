* buffer_loop: follower loop of the output buffer into 2 pF, broken for ac at the inverting input

.param level=0.4

vdda vdda 0 {vdd}
vddpix vddpix 0 {vddpix}

* bias, with the other outputs parked on vdda
xbias vddpix 0 vbn vbc ib_ota ib_buf ib_cmp ib_trim bias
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
let margins = vector(2)
let crossings = vector(2)
let errors = vector(2)
let index = 0
foreach level 0.4 0.9
  alterparam level=$level
  reset
  op
  let errors[index] = abs(v(out) - $level)
  ac dec 200 10 1g
  let loop_gain = -v(out) / v(inn)
  let above = mag(loop_gain) ge 1
  let phase = cph(loop_gain) * 180 / pi
  let unity = vecmax(real(frequency) * above)
  let margins[index] = 180 + vecmin(phase * above + 1e3 * (1 - above))
  let crossings[index] = unity / 1e6
  if unity lt 11 or unity gt 0.99g or errors[index] gt 0.02
    let margins[index] = -999
  end
  let index = index + 1
  destroy all
end
let pm_low = margins[0]
let pm_high = margins[1]
let pm = min(pm_low, pm_high)
let ugf = min(crossings[0], crossings[1])
if pm gt -999
  echo "phase_margin_deg = $&pm"
  echo "phase_margin_low_deg = $&pm_low"
  echo "phase_margin_high_deg = $&pm_high"
  echo "ugf_mhz = $&ugf"
else
  echo "phase_margin_deg = failed"
end
.endc
.end
