#!/usr/bin/env tclsh
# threshold of the saturation comparator before and after the trim search, one mismatch sample a run

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        puts stderr "trim: $name is not set"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)
file mkdir $dir

set vthr 0.65
set span 0.15
set steps 14

# one decision: reset, fire cmp and read the latch 250 ns into the pulse,
# with exactly one latch output high
proc decide {} {
    return {
  destroy all
  tran 2n 300n
  let last = length(v(gain)) - 1
  let const.decision = v(gain)[last] / supply
  let const.sides = (v(xdut.xcomparator.outa)[last] + v(xdut.xcomparator.outb)[last]) / supply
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
}
}

proc set_bit {source level} {
    if {$level} {
        return "  alter $source dc = \$&supply\n"
    }
    return "  alter $source dc = 0\n"
}

proc set_code {code} {
    set text ""
    for {set bit 0} {$bit < 5} {incr bit} {
        append text [set_bit vtrim$bit [expr {($code >> $bit) & 1}]]
    }
    return $text
}

# bisection on in for the voltage where gain turns 1
proc threshold {name} {
    global vthr span steps
    set text "let const.low = [expr {$vthr - $span}]\nlet const.up = [expr {$vthr + $span}]\n"
    append text "let const.step = 0\nwhile step < $steps\n"
    append text "  let const.probe = (low + up) / 2\n  alter vin dc = \$&probe\n"
    append text [decide]
    append text "  if high > 0.5\n    let const.up = probe\n  else\n    let const.low = probe\n  end\n"
    append text "  let const.step = step + 1\nend\n"
    append text "let const.$name = (low + up) / 2\n"
    append text "if low < [expr {$vthr - $span + 1e-4}]\n  let const.outside = outside + 1\nend\n"
    append text "if up > [expr {$vthr + $span - 1e-4}]\n  let const.outside = outside + 1\nend\n"
    return $text
}

set deck [open [file join $dir trim.sp] w]
puts $deck "* comparator threshold and trim search on the core

.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)

xbias vddpix vss vbn vbc ib_ota ib_buf ib_cmp ib_trim bias
xdut vddpix vdda vss vrst rst ovf sel pd ofd col cin vthr cmp cal trim4 trim3 trim2 trim1 trim0 spare ib_cmp ib_trim gain core

* supplies
vdda vdda 0 {vdd}
vddpix vddpix 0 {vddpix}
vss vss 0 0

* other bias outputs into their own diodes
xota_load ib_ota ib_ota vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xbuffer_load ib_buf ib_buf vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* idle pixel
vvrst vrst_drive 0 1.5
rvrst vrst_drive vrst 1k
vrst rst_drive 0 {vddpix}
rrst rst_drive rst 1k
vsel sel_drive 0 0
rsel sel_drive sel 1k
vovf ovf_drive 0 {vddpix}
rovf ovf_drive ovf 1k
rcol col vss 1meg

* comparator inputs
vin in_drive 0 $vthr
rin in_drive cin 1k
vthr vthr_drive 0 $vthr
rthr vthr_drive vthr 1k
vcmp cmp_drive 0 pulse(0 {vdd} 50n 2n 2n 500n 10u)
rcmp cmp_drive cmp 1k
vcal cal_drive 0 0
rcal cal_drive cal 1k
vspare spare_drive 0 0
rspare spare_drive spare 1k

* with reltol at 1e-4 the integration error alone moved the threshold by up to 6 mV at ff_hot
.option reltol=1e-5"
for {set bit 0} {$bit < 5} {incr bit} {
    puts $deck "vtrim$bit trim${bit}_drive 0 0\nrtrim$bit trim${bit}_drive trim$bit 1k"
}

puts $deck "
.control
set num_threads=1
save v(gain) v(vdda) v(xdut.xcomparator.outa) v(xdut.xcomparator.outb)
setplot const
let supply = 0
let trials = 0
let undecided = 0
let outside = 0
let decision = 0
let sides = 0
let high = 0
let low = 0
let up = 0
let step = 0
let probe = 0
let middle = 0
let bottom = 0
let top = 0
let trimmed = 0
let code = 0
op
let const.supply = v(vdda)
destroy all
"

# threshold at the mid code and at both ends, spare low
foreach {code name} {16 middle 0 bottom 31 top} {
    puts $deck [set_code $code]
    puts $deck [threshold $name]
}

# search with both inputs at vthr and the spare half step in
puts $deck "alter vcal dc = \$&supply\nalter vspare dc = \$&supply"
puts $deck [set_code 0]
puts $deck "let const.code = 0"
for {set bit 4} {$bit >= 0} {incr bit -1} {
    puts $deck [set_bit vtrim$bit 1]
    puts $deck [decide]
    puts $deck "if high > 0.5\n  let const.code = code + [expr {1 << $bit}]\nelse\n[set_bit vtrim$bit 0]end"
}
puts $deck "alter vcal dc = 0\nalter vspare dc = 0"
puts $deck [threshold trimmed]

puts $deck "echo result middle \$&middle
echo result bottom \$&bottom
echo result top \$&top
echo result trimmed \$&trimmed
echo result code \$&code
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
foreach key {middle bottom top trimmed code trials undecided outside} {
    if {![info exists result($key)] || ![string is double -strict $result($key)]} {
        puts stderr "trim: no $key in $log"
        set failed 1
    }
}
if {!$failed && ($result(undecided) > 0 || $result(outside) > 0)} {
    puts stderr "trim: $result(undecided) undecided trials, $result(outside) thresholds outside the search span"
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
