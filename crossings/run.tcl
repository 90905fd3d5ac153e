#!/usr/bin/env tclsh
# runs the shortest bench of each block at the crossings of the ranges and writes doc/crossings.rst

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
# crossings/run.tcl JOBS runs and records; crossings/run.tcl record writes the record of the last runs again
set jobs 6
set run 1
if {[lindex $argv 0] eq "record"} {
    set run 0
} elseif {[llength $argv]} {
    set jobs [lindex $argv 0]
}
set out [file join build crossings]
if {$run} {
    file delete -force $out
}
file mkdir $out

set crossings {
    slow_cold_high  signoff/column.toml     {--corner ss_cold --at vdd=1.98 --at vddpix=3.6}  {SS, -20 C, both supplies high}
    slow_hot        signoff/column.toml     {--corner ss_cold --at temp=85}                    {SS, 85 C, both supplies low}
    fast_hot_low    signoff/column.toml     {--corner ff_hot --at vdd=1.62 --at vddpix=3.0}    {FF, 85 C, both supplies low}
    fast_cold       signoff/column.toml     {--corner ff_hot --at temp=-20}                    {FF, -20 C, both supplies high}
    slow_passives   crossings/passives.toml {--corner ss_passives_low}                         {SS, -20 C, both supplies low, res and cap low}
    fast_passives   crossings/passives.toml {--corner ff_passives_high}                        {FF, 85 C, both supplies high, res and cap high}
}
# bench, block, and the mismatch samples: two where the bench's rows have samples, since a sampled
# row prints only over samples
set benches {
    full_well     pixel                     0
    bias_startup  {bias and column source}  0
    bias_reference {bias reference and detectors} 0
    ota_loop      {stage OTA}               0
    sampler       sampler                   0
    buffer_step   buffer                    0
    buffer_loop   buffer                    0
    decision      comparator                2
    trim_dac      {trim array}              2
    read_noise    {column noise}            0
    startup_cal   {whole circuit, VDDA first} 2
    reset_sample  {reference after RST and black sun} 0
    gain_latch    {gain latch} 0
}

# one job a line for xargs, each with its own folder, log and exit code
set list [open [file join $out jobs.[expr {$run ? "txt" : "again"}]] w]
foreach {crossing config options -} $crossings {
    foreach {bench - samples} $benches {
        set folder [file join $out $crossing $bench]
        file mkdir $folder
        puts $list "signoff sim $config $bench $options --samples $samples --out $folder/run > $folder/log 2>&1; echo \$? > $folder/rc"
    }
}
close $list
if {$run} {
    exec xargs -P $jobs -d \n -n 1 sh -c < [file join $out jobs.txt] >@stdout 2>@stderr
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# record, failures too
set commit [exec git rev-parse --short HEAD]
if {[exec git status --porcelain -- xschem spice benches signoff layout] ne ""} {
    append commit " with uncommitted changes"
}
set lines {}
lappend lines "Crossings" "=========" ""
lappend lines "Written by crossings/run.tcl (\`\`make crossings\`\`) from commit $commit on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]. Each bench of the table ran once, without mismatch or with two mismatch samples where its rows have samples, as \`\`signoff sim CONFIGURATION BENCH OPTIONS\`\` with the options of its crossing. The core was simulated from its extraction, the layout key of \`\`signoff/column.toml\`\`, although \`\`signoff sim\`\` words every row as on the schematic. A run that failed is listed with the last line of its log." ""
set missed 0
foreach {crossing config options about} $crossings {
    set title $about
    lappend lines $title [string repeat - [string length $title]] "" "Options: \`\`$options\`\` on \`\`$config\`\`." ""
    lappend lines ".. list-table::" "   :header-rows: 1" "   :widths: 16 16 68" "" "   * - Bench" "     - Block" "     - Result"
    foreach {bench block -} $benches {
        set folder [file join $out $crossing $bench]
        set log [read_text [file join $folder log]]
        set code [string trim [read_text [file join $folder rc]]]
        set results {}
        set misses 0
        foreach line [split $log \n] {
            if {[regexp {^row (.*)$} $line -> row]} {
                lappend results $row
                if {![string match "*, met *" $row]} {
                    incr misses
                }
            }
        }
        incr missed $misses
        if {![llength $results] || ($code ne "0" && !$misses)} {
            incr missed
            set last [lindex [lsearch -all -inline -not -exact [split $log \n] ""] end]
            lappend results "failed (exit $code): $last"
        }
        lappend lines "   * - \`\`$bench\`\`" "     - $block" "     - [join $results {; }]"
    }
    lappend lines ""
}
set handle [open [file join doc crossings.rst] w]
puts $handle [join $lines \n]
close $handle
puts "crossings: $missed rows missed or runs failed; written to doc/crossings.rst"
