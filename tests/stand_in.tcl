# a bench run on the stand-ins of tests/cases/trim, whose comparator has a known threshold
proc run_stand_in {bench name offset step netlist gain} {
    global root cases env
    set folder [file join $root build tests $bench $name]
    file delete -force $folder
    file mkdir $folder
    set header [file join $folder header.spice]
    set handle [open [file join $cases trim header.spice]]
    set text [read $handle]
    close $handle
    set handle [open $header w]
    puts $handle [string map [list {$PDK_ROOT} $env(PDK_ROOT)] $text]
    puts $handle ".param fake_offset=$offset fake_step=$step fake_gain=$gain"
    close $handle
    set env(SIGNOFF_HEADER) $header
    set env(SIGNOFF_NETLIST) [file join $cases trim $netlist]
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDD) 1.8
    return [measure::log_values_text [exec tclsh [file join $root benches $bench.tcl] 2>@1]]
}
