decision: threshold of the comparator in the column, then decisions from 0.1 to 30 mV either side of it

.include ../spice/stage.sp
.include decision.neighbours.sp

* column levels: dark while az is closed, then 40 mV of stage output beyond the level under test for a
* strobe that leaves gain opposite to the answer expected, then the level under test
.param col_reset = 1.266
.param level_first = 1.266
.param level_second = 1.266

* supplies
vvdda vdda 0 {vdd}
vvddpix vddpix 0 {vddpix}

xcore vddpix vdda 0 vrst rst ovf sel pd ofd col cin vthr cmp cal trim4 trim3 trim2 trim1 trim0 spare ib_cmp ib_trim gain core
xneighbours vddpix vdda 0 col cin vthr az hh gain ib_cmp ib_trim vrst rst ovf sel pd ofd bias_ok comparator_neighbours

* mid code, calibration off, hh closed throughout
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

* az opens at 0.2 us. The column side of C_S is driven through the follower's output resistance at dark
* (22 kOhm at tt), with 0.1 us ramps to each level. Strobes at 1.3 us for 0.2 us and at 2.9 us for 0.5 us,
* 0.9 us and 1.2 us after the ramps, since the stage settles with a time constant of about 0.1 us at ss_cold
* and more slowly after its first ramp.
vaz az_drive 0 pwl(0 {vdd} 200n {vdd} 202n 0)
raz az_drive az 1k
vcol col_drive 0 pwl(0 {col_reset} 300n {col_reset} 400n {level_first} 1600n {level_first} 1700n {level_second})
rcol col_drive col 22k
vcmp cmp_drive 0 pwl(0 0 1300n 0 1302n {vdd} 1500n {vdd} 1502n 0 2900n 0 2902n {vdd} 3400n {vdd})
rcmp cmp_drive cmp 1k

* The default trapezoidal method is kept, since gear damps the latch's regeneration at steps of a few ns.
* At reltol 1e-5 a threshold at ff_hot sat 0.12 mV from the one at 1e-6, which agreed within 10 uV with
* 1e-7, and a firing 0.1 mV above it went the wrong way.
.option reltol=1e-6

.control
set num_threads=1
set wr_singlescale
setplot const

* bracket of 150 mV of stage output either side of vthr, about col_reset less 0.20 V
let reset_level = 1.266
let span = 0.15
let lowest = reset_level - 0.20 - span
let highest = reset_level - 0.20 + span
let supply = 0
let level = 0
let first = 0
let seen = 0
let clean = 0
let answer = 0
let undecided = 0
let outside = 0
let trial = 0
let bracket_low = lowest
let bracket_up = highest
let first_level = 0
let first_seen = 0
let slope = 0
let threshold_level = 0
let threshold = 0
let delta = 0
let difference = 0
let miss = 0
let tries = 0
let firing = 0

* bisection on the level under test, each trial preceded by a strobe 40 mV below it
while trial lt 16
  let const.level = (bracket_low + bracket_up) / 2
  let const.first = level + 0.04
  alterparam level_first = $&first
  alterparam level_second = $&level
  reset
  save v(cin) v(cmp) v(gain) v(vdda) v(xcore.xcomparator.outa) v(xcore.xcomparator.outb)
  tran 0.5n 3400n 0 10n
  let const.supply = v(vdda)[0]
  let const.seen = mean(v(cin) * (time gt 2880n) * (time lt 2898n)) / mean((time gt 2880n) * (time lt 2898n))
  let last = length(time) - 1
  let const.answer = v(gain)[last] gt supply / 2
  let const.clean = abs(v(xcore.xcomparator.outa)[last] - v(xcore.xcomparator.outb)[last]) gt 0.8 * supply
  if clean lt 0.5
    let const.undecided = undecided + 1
  end
  if trial eq 0
    let const.first_level = level
    let const.first_seen = seen
  end
  if trial eq 1
    let const.slope = (seen - first_seen) / (level - first_level)
  end
  if answer gt 0.5
    let const.bracket_low = level
  else
    let const.bracket_up = level
  end
  destroy all
  let const.trial = trial + 1
end
if bracket_low lt lowest + 1e-4
  let const.outside = outside + 1
end
if bracket_up gt highest - 1e-4
  let const.outside = outside + 1
end
let const.threshold_level = (bracket_low + bracket_up) / 2
let const.threshold = seen + slope * (threshold_level - level)
echo result supply $&supply
echo result slope $&slope
echo result threshold $&threshold
echo result undecided $&undecided
echo result outside $&outside

* firings, each after a strobe that leaves gain opposite to the answer expected. The level is corrected
* until cin is within 5% (and 5 uV) of the difference asked for, three tries at most.
compose differences values (-0.03) (-0.01) (-0.003) (-0.001) (-0.0003) (-0.0001) 0.0001 0.0003 0.001 0.003 0.01 0.03
while firing lt 12
  let const.delta = differences[firing]
  let const.level = threshold_level + delta / slope
  let const.tries = 0
  let const.miss = 1
  while (tries lt 3) and (miss gt 0.05 * abs(delta) + 5u)
    if delta gt 0
      let const.first = level + 0.04
    else
      let const.first = level - 0.04
    end
    alterparam level_first = $&first
    alterparam level_second = $&level
    reset
    save v(cin) v(cmp) v(gain) v(vdda) v(xcore.xcomparator.outa) v(xcore.xcomparator.outb)
    tran 0.5n 3400n 0 10n
    let const.seen = mean(v(cin) * (time gt 2880n) * (time lt 2898n)) / mean((time gt 2880n) * (time lt 2898n))
    let const.difference = seen - threshold
    let const.miss = abs(difference - delta)
    let const.level = level + (delta - difference) / slope
    let const.tries = tries + 1
    if miss le 0.05 * abs(delta) + 5u
      set number = "$&firing"
      wrdata firing{$number}.txt v(cmp) v(xcore.xcomparator.outa) v(xcore.xcomparator.outb) v(gain)
    end
    destroy all
  end
  echo result firing $&firing $&delta $&difference $&tries
  let const.firing = firing + 1
end
.endc
.end
