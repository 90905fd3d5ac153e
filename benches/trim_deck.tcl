# comparator on its real neighbours, shared by the trim search and its replay on the logic
# the latch outputs, as the core's netlist names them on the schematic or extracted
set outa [measure::inner_net $env(SIGNOFF_NETLIST) xdut xcomparator.outa]
set outb [measure::inner_net $env(SIGNOFF_NETLIST) xdut xcomparator.outb]

set vthr 0.60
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

# bisection on the column level for the stage output at which gain turns 1, over span either side of
# the level for vthr or between the levels that the control expressions low and up give. The first two
# trials of the first bisection give the stage's slope, and the threshold is the stage output at the
# last level. The bracket's middle is kept as NAME_level.
proc threshold {name span steps {low ""} {up ""}} {
    global col_vthr
    if {$low eq ""} {
        set low [expr {$col_vthr - $span}]
        set up [expr {$col_vthr + $span}]
    }
    set text "let const.low = $low\nlet const.up = $up\nlet const.bound_low = low\nlet const.bound_up = up\n"
    append text "let const.step = 0\nwhile step < $steps\n"
    append text "  let const.probe = (low + up) / 2\n"
    append text [decide]
    append text "  if slope_known < 0.5\n    if step > 0.5\n"
    append text "      let const.slope = (seen - first_seen) / (probe - first_probe)\n      let const.slope_known = 1\n"
    append text "    else\n      let const.first_seen = seen\n      let const.first_probe = probe\n    end\n  end\n"
    append text "  if high > 0.5\n    let const.low = probe\n  else\n    let const.up = probe\n  end\n"
    append text "  let const.step = step + 1\nend\n"
    append text "let const.$name = seen + slope * ((low + up) / 2 - probe)\n"
    append text "let const.${name}_level = (low + up) / 2\n"
    append text "if low < bound_low + 1e-4\n  let const.outside = outside + 1\nend\n"
    append text "if up > bound_up - 1e-4\n  let const.outside = outside + 1\nend\n"
    return $text
}

# the comparator on its neighbours: the core, the stage, the bias and the buffer, their supplies,
# and az, hh and the column level. supplies replaces the supplies' constant sources, and az opens
# and the column ramps start seconds later than at 0.2 and 0.3 us.
proc neighbours_netlist {title {supplies ""} {start 0}} {
    global env root col_vthr col_reset
    if {$supplies eq ""} {
        set supplies "vdda vdda 0 {vdd}\nvddpix vddpix 0 {vddpix}"
    }
    foreach {name time} {az_open 200e-9 az_shut 202e-9 ramp 300e-9 ramp_end 400e-9} {
        set $name [format %.6g [expr {$start + $time}]]
    }
    return "$title

.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include [file join $root spice stage.sp]
.include [file join $root benches decision.neighbours.sp]

.param level = $col_vthr

xdut vddpix vdda vss vrst rst ovf sel pd ofd col cin vthr cmp cal trim4 trim3 trim2 trim1 trim0 spare ib_cmp ib_trim gain core
xneighbours vddpix vdda vss col cin vthr az hh gain ib_cmp ib_trim vrst rst ovf sel pd ofd bias_ok comparator_neighbours

* supplies
$supplies
vss vss 0 0

* az opens at $az_open s and the column ramps to its level through the follower's output resistance at
* dark, with hh closed throughout
vaz az_drive 0 pwl(0 {vdd} $az_open {vdd} $az_shut 0)
raz az_drive az 1k
vhh hh_drive 0 {vdd}
rhh hh_drive hh 1k
vcol col_drive 0 pwl(0 $col_reset $ramp $col_reset $ramp_end {level})
rcol col_drive col 22k
"
}

# netlist with bench sources on cmp, cal, spare and the trim bits, and the control block's
# variables, up to the first command. The strobe comes 0.9 us after the column's ramp, once the
# stage has settled.
proc threshold_deck_head {title} {
    global col_vthr
    set text "[neighbours_netlist $title]
.param bit0 = 0 bit1 = 0 bit2 = 0 bit3 = 0 bit4 = 0 spare_on = 0 cal_on = 0
vcmp cmp_drive 0 pwl(0 0 1300n 0 1302n {vdd})
rcmp cmp_drive cmp 1k
vcal cal_drive 0 {vdd * cal_on}
rcal cal_drive cal 1k
vspare spare_drive 0 {vdd * spare_on}
rspare spare_drive spare 1k

* with reltol at 1e-4 the integration error alone moved the threshold by up to 6 mV at ff_hot
.option reltol=1e-5
"
    for {set bit 0} {$bit < 5} {incr bit} {
        append text "vtrim$bit trim${bit}_drive 0 {vdd * bit$bit}\nrtrim$bit trim${bit}_drive trim$bit 1k\n"
    }

    append text "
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
let bound_low = 0
let bound_up = 0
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
let middle_level = 0
let bottom_level = 0
let top_level = 0
let trimmed_level = 0
let code = 0
"
    return $text
}

# the threshold at a code, with the trim bench's bisection, in folder/threshold.sp; its stage output
# in V, or an error when a trial was undecided, a threshold fell outside the span or the stage's
# slope is not about -1
proc threshold_at_code {folder code title} {
    set deck [file join $folder threshold.sp]
    set handle [open $deck w]
    puts $handle [threshold_deck_head $title]
    puts $handle [set_code $code]
    puts $handle [threshold trimmed 0.0125 9]
    puts $handle "echo result trimmed \$&trimmed
echo result slope \$&slope
echo result undecided \$&undecided
echo result outside \$&outside
.endc
.end"
    close $handle
    set result [measure::results $deck {trimmed slope undecided outside}]
    if {[dict get $result undecided] > 0 || [dict get $result outside] > 0} {
        error "[dict get $result undecided] undecided trials, [dict get $result outside] thresholds outside the span"
    }
    if {[dict get $result slope] > -0.8 || [dict get $result slope] < -1.2} {
        error "the stage moves cin by [dict get $result slope] V per V of column, not by about -1"
    }
    return [dict get $result trimmed]
}

# control lines of a search by the logic: a transient to end that pauses as cal rises and as it falls,
# and stops for good margin seconds after the fall. A transient that ran to its end is never resumed,
# since resume would start it again.
proc search_until_held {end half margin} {
    set end [format %.6g $end]
    set last [format %.6g [expr {$end * 0.999}]]
    return "stop when v(cal) gt $half
tran 0.5n $end 0 10n
delete all
if time\[length(time) - 1\] lt $last
  stop when v(cal) lt $half
  resume
  delete all
  if time\[length(time) - 1\] lt $last
    let held_end = time\[length(time) - 1\] + [format %.6g $margin]
    stop when time gt \$&held_end
    resume
    delete all
  end
end"
}

