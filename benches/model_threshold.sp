model threshold: stage output at which the comparator sets gain, mid code, on its neighbours in the column

.include ../spice/stage.sp
.include decision.neighbours.sp

.param col_reset = 1.266
.param level = 1.066

vvdda vdda 0 {vdd}
vvddpix vddpix 0 {vddpix}

xcore vddpix vdda 0 vrst rst ovf sel pd ofd col cin vthr cmp cal trim4 trim3 trim2 trim1 trim0 spare ib_cmp ib_trim gain core
xneighbours vddpix vdda 0 col cin vthr az hh gain ib_cmp ib_trim vrst rst ovf sel pd ofd bias_ok comparator_neighbours

* mid code, calibration off, hh closed throughout, as in the row cycle
vlow drive_low 0 0
vhigh drive_high 0 {vdd}
rtrim4 drive_high trim4 1k
rtrim3 drive_low trim3 1k
rtrim2 drive_low trim2 1k
rtrim1 drive_low trim1 1k
rtrim0 drive_low trim0 1k
rspare drive_low spare 1k
rcal drive_low cal 1k
rhh drive_high hh 1k

* az opens at 0.2 us and the column ramps to the level under test through the follower's output
* resistance at dark. The strobe comes 0.9 us after the ramp, once the stage has settled.
vaz az_drive 0 pwl(0 {vdd} 200n {vdd} 202n 0)
raz az_drive az 1k
vcol col_drive 0 pwl(0 {col_reset} 300n {col_reset} 400n {level})
rcol col_drive col 22k
vcmp cmp_drive 0 pwl(0 0 1300n 0 1302n {vdd})
rcmp cmp_drive cmp 1k

* reltol as in the trim bench, which agreed within 0.03 mV with 1e-6 in the column
.option reltol=1e-5

.control
set num_threads=1
setplot const

* bisection over 100 mV of column either side of the level that puts the stage output at vthr. The
* first two trials give the stage's slope, and the threshold is the stage output at the last level.
let low = 0.916
let up = 1.116
let trial = 0
let probe = 0
let seen = 0
let supply = 0
let answer = 0
let undecided = 0
let first_probe = 0
let first_seen = 0
let slope = 0
while trial lt 12
  let const.probe = (low + up) / 2
  alterparam level = $&probe
  reset
  save v(gain) v(vdda) v(cin)
  tran 0.5n 1400n 0 10n
  let const.supply = v(vdda)[0]
  let const.seen = mean(v(cin) * (time gt 1280n) * (time lt 1298n)) / mean((time gt 1280n) * (time lt 1298n))
  let last = length(time) - 1
  let const.answer = v(gain)[last] / supply
  if (answer gt 0.2) and (answer lt 0.8)
    let const.undecided = undecided + 1
  end
  if trial eq 0
    let const.first_probe = probe
    let const.first_seen = seen
  end
  if trial eq 1
    let const.slope = (seen - first_seen) / (probe - first_probe)
  end
  if answer gt 0.5
    let const.low = probe
  else
    let const.up = probe
  end
  destroy all
  let const.trial = trial + 1
end
let threshold = seen + slope * ((low + up) / 2 - probe)
let outside = (low lt 0.9161) + (up gt 1.1159)
echo result threshold $&threshold
echo result slope $&slope
echo result undecided $&undecided
echo result outside $&outside
.endc
.end
