source [file join [file dirname [info script]] measure.tcl]

namespace eval trim_placement {
    variable sizes {1 2 4 8 16}
}

# units of the placement file written by layout/core.tcl: name kind column row x_um y_um
proc trim_placement::units {path} {
    variable sizes
    if {![file readable $path]} {
        error "no placement at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set units {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
            continue
        }
        if {[llength $line] != 6 || ![string is double -strict [lindex $line 4]] || ![string is double -strict [lindex $line 5]]} {
            error "garbled placement line '$line'"
        }
        lappend units [lindex $line 1] [lrange $line 4 5]
    }
    foreach size $sizes {
        set count 0
        foreach {kind -} $units {
            if {$kind eq $size} {
                incr count
            }
        }
        if {$count != $size} {
            error "group $size has $count units"
        }
    }
    return $units
}

# centre of the whole array, dummies included
proc trim_placement::centre {units} {
    set xs {}
    set ys {}
    foreach {- point} $units {
        lappend xs [lindex $point 0]
        lappend ys [lindex $point 1]
    }
    set xs [lsort -real $xs]
    set ys [lsort -real $ys]
    return [list [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}] [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]]
}

# largest distance of a binary group's centroid from the array's centre
proc trim_placement::centroid_offset {units} {
    variable sizes
    lassign [trim_placement::centre $units] x0 y0
    set largest 0.0
    foreach size $sizes {
        set sx 0.0
        set sy 0.0
        foreach {kind point} $units {
            if {$kind eq $size} {
                set sx [expr {$sx + [lindex $point 0]}]
                set sy [expr {$sy + [lindex $point 1]}]
            }
        }
        set distance [expr {hypot($sx / $size - $x0, $sy / $size - $y0)}]
        set largest [expr {max($largest, $distance)}]
    }
    return $largest
}

# largest DNL over the 32 codes with the unit current changing by slope (fraction per um) along x, then y
proc trim_placement::gradient_dnl {units slope} {
    variable sizes
    lassign [trim_placement::centre $units] x0 y0
    set worst 0.0
    foreach axis {0 1} origin [list $x0 $y0] {
        set groups {}
        foreach size $sizes {
            set current 0.0
            foreach {kind point} $units {
                if {$kind eq $size} {
                    set current [expr {$current + 1.0 + $slope * ([lindex $point $axis] - $origin)}]
                }
            }
            lappend groups $current
        }
        set levels {}
        for {set code 0} {$code < 32} {incr code} {
            set level 0.0
            foreach current $groups bit {0 1 2 3 4} {
                if {($code >> $bit) & 1} {
                    set level [expr {$level + $current}]
                }
            }
            lappend levels $level
        }
        set worst [expr {max($worst, [measure::dnl $levels])}]
    }
    return $worst
}

# unit sources drawn in an extracted netlist: every pfet_01v8 of l = 16 um, dummies included
proc trim_placement::drawn_units {netlist} {
    if {![file readable $netlist]} {
        error "no netlist at $netlist"
    }
    set handle [open $netlist]
    set count 0
    foreach line [split [read $handle] \n] {
        if {[regexp -nocase {^x\S*\s.*\ssky130_fd_pr__pfet_01v8\s.*\sl=16(\s|$)} $line]} {
            incr count
        }
    }
    close $handle
    return $count
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    # a steep 1% of the unit current per um, so what a linear gradient leaves is visible
    set slope 0.01
    set path build/layout/trim_dac_placement.txt
    if {[llength $argv]} {
        set path [lindex $argv 0]
    }
    if {[catch {
        set units [trim_placement::units $path]
        # the placement must describe the layout that was extracted
        set drawn [trim_placement::drawn_units $env(SIGNOFF_NETLIST)]
        if {$drawn != [llength $units] / 2} {
            error "the extracted netlist has $drawn unit sources and the placement [expr {[llength $units] / 2}]"
        }
        puts "centroid_um = [trim_placement::centroid_offset $units]"
        puts "gradient_dnl_lsb = [trim_placement::gradient_dnl $units $slope]"
    } message]} {
        puts stderr "trim_placement: $message"
        exit 1
    }
}
