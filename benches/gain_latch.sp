gain_latch: the comparator's gain flag through five strobes and their resets, at three step limits

.include ../spice/stage.sp
.include decision.neighbours.sp

* stage output from vthr at each strobe, in the order fired
.param col_reset = 1.266
.param delta1 = 0.15 delta2 = -0.15 delta3 = 0.03 delta4 = -0.03 delta5 = 0.15
.param level1 = {col_reset - 0.20 - delta1}
.param level2 = {col_reset - 0.20 - delta2}
.param level3 = {col_reset - 0.20 - delta3}
.param level4 = {col_reset - 0.20 - delta4}
.param level5 = {col_reset - 0.20 - delta5}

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

* Strobes of 500 ns as in the row, every 1.3 us from 1.3 us. Each new level ramps in 0.1 us, from
* 200 ns after the strobe before it fell, and settles for 0.5 us; the first settles 0.9 us, since
* the stage recovers more slowly from auto-zero.
vaz az_drive 0 pwl(0 {vdd} 200n {vdd} 202n 0)
raz az_drive az 1k
vcol col_drive 0 pwl(0 {col_reset} 300n {col_reset} 400n {level1}
+ 2000n {level1} 2100n {level2} 3300n {level2} 3400n {level3}
+ 4600n {level3} 4700n {level4} 5900n {level4} 6000n {level5})
rcol col_drive col 22k
vcmp cmp_drive 0 pulse(0 {vdd} 1300n 2n 2n 498n 1300n)
rcmp cmp_drive cmp 1k

* trapezoidal at the row cycle's tolerance, where the flag was once lost at a 5 ns step
.option method=trap reltol=1e-4

.control
set num_threads=1
set wr_singlescale
setplot const

compose deltas values 0.15 (-0.15) 0.03 (-0.03) 0.15
compose limits values 5n 2n 0.5n
let supply = 0
let run = 0
let strobe = 0
let delta = 0
let limit = 0

while strobe lt 5
  let const.delta = deltas[strobe]
  echo result strobe $&strobe $&delta
  let const.strobe = strobe + 1
end

while run lt 3
  let const.limit = limits[run]
  reset
  save v(cmp) v(gain) v(vdda)
  tran 0.5n 7.8u 0 $&limit
  let const.supply = v(vdda)[0]
  set number = "$&run"
  wrdata latch{$number}.txt v(cmp) v(gain)
  echo result run $&run $&limit
  destroy all
  let const.run = run + 1
end
echo result supply $&supply
.endc
.end
