#!/usr/bin/env tclsh
# threshold of the saturation comparator in the column before and after the trim search, one mismatch sample a run

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        puts stderr "trim: $name is not set"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)
file mkdir $dir
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]

# the latch outputs, as the core's netlist names them on the schematic or extracted
set outa [measure::inner_net $env(SIGNOFF_NETLIST) xdut xcomparator.outa]
set outb [measure::inner_net $env(SIGNOFF_NETLIST) xdut xcomparator.outb]

set vthr 0.65
set vrefs 0.40
set col_reset 1.266

# column level that puts the stage output near vthr
set col_vthr [expr {$col_reset - ($vthr - $vrefs)}]

# one decision: fire cmp and read the latch 100 ns into the pulse, with exactly one latch output high.
# The stage output is read over the 18 ns before the strobe.
proc decide {} {
    global outa outb
    return [string map [list OUTA $outa OUTB $outb] {
  alterparam level = $&probe
  reset
  save v(gain) v(vdda) v(cin) v(OUTA) v(OUTB)
  tran 0.5n 1400n 0 10n
  let const.supply = v(vdda)[0]
  let const.seen = mean(v(cin) * (time gt 1280n) * (time lt 1298n)) / mean((time gt 1280n) * (time lt 1298n))
  let last = length(time) - 1
  let const.decision = v(gain)[last] / supply
  let const.sides = (v(OUTA)[last] + v(OUTB)[last]) / supply
  if abs(sides - 1) > 0.2
    let const.undecided = undecided + 1
  end
  if decision > 0.8
    let const.high = 1
  else
    let const.high = 0
    if decision > 0.2
      let const.undecided = undecided + 1
    end
  end
  let const.trials = trials + 1
  destroy all
}]
}

proc set_code {code} {
    set text ""
    for {set bit 0} {$bit < 5} {incr bit} {
        append text "alterparam bit$bit = [expr {($code >> $bit) & 1}]\n"
    }
    return $text
}

# bisection on the column level for the stage output at which gain turns 1. The first two trials of
# the first bisection give the stage's slope, and the threshold is the stage output at the last level.
proc threshold {name span steps} {
    global col_vthr
    set low [expr {$col_vthr - $span}]
    set up [expr {$col_vthr + $span}]
    set text "let const.low = $low\nlet const.up = $up\nlet const.step = 0\nwhile step < $steps\n"
    append text "  let const.probe = (low + up) / 2\n"
    append text [decide]
    append text "  if slope_known < 0.5\n    if step > 0.5\n"
    append text "      let const.slope = (seen - first_seen) / (probe - first_probe)\n      let const.slope_known = 1\n"
    append text "    else\n      let const.first_seen = seen\n      let const.first_probe = probe\n    end\n  end\n"
    append text "  if high > 0.5\n    let const.low = probe\n  else\n    let const.up = probe\n  end\n"
    append text "  let const.step = step + 1\nend\n"
    append text "let const.$name = seen + slope * ((low + up) / 2 - probe)\n"
    append text "if low < [expr {$low + 1e-4}]\n  let const.outside = outside + 1\nend\n"
    append text "if up > [expr {$up - 1e-4}]\n  let const.outside = outside + 1\nend\n"
    return $text
}

set deck [open [file join $dir trim.sp] w]
puts $deck "* comparator threshold and trim search in the column

.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include [file join $root spice stage.sp]
.include [file join $root benches decision.neighbours.sp]

.param level = $col_vthr
.param bit0 = 0 bit1 = 0 bit2 = 0 bit3 = 0 bit4 = 0 spare_on = 0 cal_on = 0

xdut vddpix vdda vss vrst rst ovf sel pd ofd col cin vthr cmp cal trim4 trim3 trim2 trim1 trim0 spare ib_cmp ib_trim gain core
xneighbours vddpix vdda vss col cin vthr az hh gain ib_cmp ib_trim vrst rst ovf sel pd ofd comparator_neighbours

* supplies
vdda vdda 0 {vdd}
vddpix vddpix 0 {vddpix}
vss vss 0 0

* az opens at 0.2 us and the column ramps to its level through the follower's output resistance at
* dark; the strobe comes 0.9 us later, once the stage has settled, with hh closed throughout
vaz az_drive 0 pwl(0 {vdd} 200n {vdd} 202n 0)
raz az_drive az 1k
vhh hh_drive 0 {vdd}
rhh hh_drive hh 1k
vcol col_drive 0 pwl(0 $col_reset 300n $col_reset 400n {level})
rcol col_drive col 22k
vcmp cmp_drive 0 pwl(0 0 1300n 0 1302n {vdd})
rcmp cmp_drive cmp 1k
vcal cal_drive 0 {vdd * cal_on}
rcal cal_drive cal 1k
vspare spare_drive 0 {vdd * spare_on}
rspare spare_drive spare 1k

* with reltol at 1e-4 the integration error alone moved the threshold by up to 6 mV at ff_hot
.option reltol=1e-5"
for {set bit 0} {$bit < 5} {incr bit} {
    puts $deck "vtrim$bit trim${bit}_drive 0 {vdd * bit$bit}\nrtrim$bit trim${bit}_drive trim$bit 1k"
}

puts $deck "
.control
set num_threads=1
setplot const
let supply = 0
let trials = 0
let undecided = 0
let outside = 0
let decision = 0
let sides = 0
let high = 0
let seen = 0
let low = 0
let up = 0
let step = 0
let probe = $col_vthr
let slope = 0
let slope_known = 0
let first_seen = 0
let first_probe = 0
let middle = 0
let bottom = 0
let top = 0
let trimmed = 0
let code = 0
"

# threshold at the mid code and at both ends, spare low
foreach {code name span steps} {16 middle 0.1 13 0 bottom 0.1 13 31 top 0.1 13} {
    puts $deck [set_code $code]
    puts $deck [threshold $name $span $steps]
}

# search with both inputs at vthr and the spare half step in
puts $deck "alterparam cal_on = 1\nalterparam spare_on = 1"
puts $deck [set_code 0]
puts $deck "let const.code = 0\nlet const.probe = $col_vthr"
for {set bit 4} {$bit >= 0} {incr bit -1} {
    puts $deck "alterparam bit$bit = 1"
    puts $deck [decide]
    puts $deck "if high > 0.5\n  let const.code = code + [expr {1 << $bit}]\nelse\n  alterparam bit$bit = 0\nend"
}
puts $deck "alterparam cal_on = 0\nalterparam spare_on = 0"
puts $deck [threshold trimmed 0.025 11]

puts $deck "echo result middle \$&middle
echo result bottom \$&bottom
echo result top \$&top
echo result trimmed \$&trimmed
echo result code \$&code
echo result slope \$&slope
echo result trials \$&trials
echo result undecided \$&undecided
echo result outside \$&outside
.endc
.end"
close $deck

set log [file join $dir trim.log]
set status [catch {exec ngspice -b [file join $dir trim.sp] > $log 2>@1} message]
set text [read [set channel [open $log]]]
close $channel

foreach line [split $text \n] {
    if {[regexp {^result (\w+) (\S+)} $line -> key value]} {
        set result($key) $value
    }
}
set failed 0
if {$status} {
    puts stderr "trim: ngspice failed: $message"
    set failed 1
}
if {[regexp -line {(?i)^.*(error|no such vector|timestep too small|aborted).*$} $text line]} {
    puts stderr "trim: $line"
    set failed 1
}
foreach key {middle bottom top trimmed code slope trials undecided outside} {
    if {![info exists result($key)] || ![string is double -strict $result($key)]} {
        puts stderr "trim: no $key in $log"
        set failed 1
    }
}
if {!$failed && ($result(undecided) > 0 || $result(outside) > 0)} {
    puts stderr "trim: $result(undecided) undecided trials, $result(outside) thresholds outside the search span"
    set failed 1
}
if {!$failed && ($result(slope) > -0.8 || $result(slope) < -1.2)} {
    puts stderr "trim: the stage moves cin by $result(slope) V per V of column, not by about -1"
    set failed 1
}
if {$failed} {
    foreach name {error_before_mv error_after_mv step_mv code} {
        puts "$name = failed"
    }
    exit 1
}

puts [format "error_before_mv = %.4f" [expr {($result(middle) - $vthr) * 1e3}]]
puts [format "error_after_mv = %.4f" [expr {($result(trimmed) - $vthr) * 1e3}]]
puts [format "step_mv = %.4f" [expr {($result(top) - $result(bottom)) * 1e3 / 31}]]
puts [format "code = %d" [expr {round($result(code))}]]
