set root [file dirname [file dirname [file normalize [info script]]]]
set out $root/build/layout
file mkdir $out
snap internal
tech unlock *

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {net layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
    port make
}

# a label of the top cell on a shape of the cell below
proc pin_over {net layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    pin $net $layer $x $y
}

# one cell of the kit's generator for each size, placed by its origin
proc device {type name x y args} {
    global devices
    set key [list $type {*}$args]
    if {![info exists devices($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$type new {*}$args
        set devices($key) [instance list celldef new]
        select cell new
        delete
    }
    getcell $devices($key) child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

proc mcon {x y} {
    box values [expr {$x - 0.085}]um [expr {$y - 0.085}]um [expr {$x + 0.085}]um [expr {$y + 0.085}]um
    paint mcon
    box grow c 0.06um
    paint li
    paint m1
}

proc via1 {x y} {
    box values [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}

proc via2 {x y} {
    box values [expr {$x - 0.14}]um [expr {$y - 0.14}]um [expr {$x + 0.14}]um [expr {$y + 0.14}]um
    sky130::via2_draw
    box values [expr {$x - 0.19}]um [expr {$y - 0.32}]um [expr {$x + 0.19}]um [expr {$y + 0.32}]um
    paint m3
}

proc via3 {x y} {
    box values [expr {$x - 0.16}]um [expr {$y - 0.16}]um [expr {$x + 0.16}]um [expr {$y + 0.16}]um
    sky130::via3_draw
    box values [expr {$x - 0.25}]um [expr {$y - 0.25}]um [expr {$x + 0.25}]um [expr {$y + 0.25}]um
    paint m3
    paint m4
}

# Magic's full rules on the cell in the edit window
proc check {cell} {
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    puts "$cell: [expr {$count eq "" ? 0 : $count}] drc errors"
    foreach {why boxes} [drc listall why] {
        foreach b $boxes { puts "  $why at [lmap v $b {format %.3f [expr {$v * 0.005}]}] um" }
    }
    select clear
    if {$count ne "" && $count > 0} {
        error "$cell has $count drc errors"
    }
}

# mos terminals from the generator's rules: contacts at l/2 + 0.145 from the gate centre,
# the top gate contact at w/2 + 0.275 (nfet) or 0.32 (pfet) above it
proc side {l} { expr {$l / 2.0 + 0.145} }
proc gate {w {kind n}} { expr {$w / 2.0 + ($kind eq "p" ? 0.32 : 0.275)} }

proc draw_pixel {} {
    global out
    cellname create pixel
    load pixel

    set pixel_width 16.6
    set pixel_height 21.4
    set row 3.2
    set mim_x 8.3
    set mim_y 13.55

    # photodiode, then the switches and the follower in one row beside it, the overflow capacitor above
    device diode_pw2nd_05v5 D1 3.0 $row w 3 l 3
    device nfet_g5v0d10v5 M2 7.6 $row w 0.5 l 0.5 nf 1 m 1 guard 0
    device nfet_g5v0d10v5 M1 9.2 $row w 0.5 l 0.5 nf 1 m 1 guard 0
    device nfet_03v3_nvt M3 11.4 $row w 0.6 l 0.6 nf 1 m 1 guard 0
    device nfet_g5v0d10v5 M4 13.2 $row w 1 l 0.5 nf 1 m 1 guard 0
    device cap_mim_m3_1 C1 $mim_x $mim_y w 14 l 14

    # pd, kept short and clear of the bottom plate
    set pd_y 4.45
    rect m1 [expr {7.6 + [side 0.5]}] [expr {$row - 0.25}] [expr {9.2 - [side 0.5]}] [expr {$row + 0.25}]
    rect m1 8.25 $row 8.55 [expr {$pd_y + 0.15}]
    rect m1 3.8 [expr {$pd_y - 0.15}] 11.55 [expr {$pd_y + 0.15}]
    rect m1 3.8 [expr {$row + 1.2}] 4.3 [expr {$pd_y + 0.15}]
    rect m1 11.25 [expr {$row + [gate 0.6] + 0.085}] 11.55 $pd_y
    pin pd m1 5.0 $pd_y

    # follow
    rect m1 [expr {11.4 + [side 0.6]}] [expr {$row - 0.25}] [expr {13.2 - [side 0.5]}] [expr {$row + 0.25}]

    # row lines to the right edge on metal2
    foreach {name x y w} {ovf 7.6 5.7 0.5 rst 9.2 5.1 0.5 sel 13.2 4.5 1} {
        set top [expr {$row + [gate $w]}]
        via1 $x $top
        rect m2 [expr {$x - 0.15}] [expr {$top - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] $pixel_width [expr {$y + 0.15}]
        pin $name m2 [expr {$pixel_width - 0.2}] $y
    }

    # vrst and col aside and down to the bottom edge, vddpix down on metal2
    foreach {name x} {vrst 9.2 col 13.2} {
        set pad [expr {$x + [side 0.5]}]
        rect m1 $pad [expr {$row - 0.15}] [expr {$x + 1.05}] [expr {$row + 0.15}]
        rect m1 [expr {$x + 0.75}] 0 [expr {$x + 1.05}] [expr {$row + 0.15}]
        pin $name m1 [expr {$x + 0.9}] 0.2
    }
    set pad [expr {11.4 - [side 0.6]}]
    via1 $pad $row
    rect m2 [expr {$pad - 0.15}] 0 [expr {$pad + 0.15}] $row
    pin vddpix m2 $pad 0.2

    # ofd from the overflow switch up to the top plate
    set stack 6.2
    rect m1 $stack [expr {$row - 0.15}] [expr {7.6 - [side 0.5]}] [expr {$row + 0.15}]
    via1 $stack $row
    via2 $stack $row
    via3 $stack $row
    rect m4 [expr {$stack - 0.25}] [expr {$row - 0.25}] [expr {$stack + 0.25}] [expr {$mim_y - 4.0}]
    pin ofd m4 $stack [expr {$row + 1.5}]

    # substrate ring, widened for the thick-oxide marker's width, with the photodiode's own ring
    # and the bottom plate on it
    set ring [list 0.3 0.3 [expr {$pixel_width - 0.3}] [expr {$pixel_height - 0.3}]]
    box values {*}[lmap v $ring {string cat $v um}]
    sky130::mvsubconn_guard_draw
    lassign $ring x1 y1 x2 y2
    foreach offset {-0.145 0.085} {
        set o2 [expr {$offset + 0.06}]
        rect mvpsd [expr {$x1 + $offset}] [expr {$y1 + $offset}] [expr {$x1 + $o2}] [expr {$y2 - $offset}]
        rect mvpsd [expr {$x2 - $o2}] [expr {$y1 + $offset}] [expr {$x2 - $offset}] [expr {$y2 - $offset}]
        rect mvpsd [expr {$x1 + $offset}] [expr {$y1 + $offset}] [expr {$x2 - $offset}] [expr {$y1 + $o2}]
        rect mvpsd [expr {$x1 + $offset}] [expr {$y2 - $o2}] [expr {$x2 - $offset}] [expr {$y2 - $offset}]
    }
    rect li 0.3 [expr {$row - 0.2}] 1.1 [expr {$row + 0.2}]
    foreach y {1.0 8.0 20.4} {
        mcon [expr {$pixel_width - 0.3}] $y
    }
    rect m1 [expr {$pixel_width - 0.6}] 0.6 $pixel_width [expr {$pixel_height - 0.6}]
    set plate_right [expr {$mim_x + 7.93}]
    foreach y {10.0 14.0 18.0} {
        via2 [expr {$plate_right - 0.3}] $y
        via1 [expr {$plate_right - 0.3}] $y
    }
    pin vss m1 [expr {$pixel_width - 0.3}] 12.0
    check pixel
    gds write $out/pixel.gds
}

# trim array
#
# Placement map of the unit sources, top row first: the binary groups 1 to 16, the bias diode's
# units (D), the spare unit (S), interior dummies (X) and the ring of dummies (d). Each group's
# centroid is the centre unit, and each group's mean squared row distance from it is close to
# the array's, so quadratic gradients largely cancel too. Columns count from 0 at the left and
# rows from 0 at the bottom; the list below is the map without its ring.
#
#       d  d  d  d  d
#       d 16  X 16  d
#       d  8  4  8  d
#       d  D  2  D  d
#       d 16 16 16  d
#       d 16  8 16  d
#       d  4 16  S  d
#       d  8  1  8  d
#       d  D 16  4  d
#       d 16  8 16  d
#       d 16 16 16  d
#       d  D  2  D  d
#       d  8  4  8  d
#       d 16  X 16  d
#       d  d  d  d  d
set placement {
    {16 X 16}
    {8 4 8}
    {D 2 D}
    {16 16 16}
    {16 8 16}
    {4 16 S}
    {8 1 8}
    {D 16 4}
    {16 8 16}
    {16 16 16}
    {D 2 D}
    {8 4 8}
    {16 X 16}
}

proc bus_x {column name} {
    global island buses bus_pitch
    expr {$island($column) + 3.4 + $bus_pitch * [lsearch -exact $buses($column) $name]}
}

proc draw_trim_dac {} {
    global out placement island buses bus_pitch lane trim_top
    cellname create trim_dac
    load trim_dac

    set unit_l 16
    set pitch 2.7
    set columns 5
    set rows [expr {[llength $placement] + 2}]
    set array_y 19.5
    set bus_pitch 0.75
    set rail_vss 0.55
    set rail_vdda 8.45

    # group of each position, the ring included, and each unit's number and gate signals
    set group_bit {1 0 2 1 4 2 8 3 16 4}
    set next_unit {1 1 2 2 4 4 8 8 16 16}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {$row == 0 || $row == $rows - 1 || $column == 0 || $column == $columns - 1} {
                set kind ring
            } else {
                set kind [lindex $placement end-[expr {$row - 1}] [expr {$column - 1}]]
            }
            set site($column,$row) $kind
        }
    }
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set kind $site($column,$row)
            if {[dict exists $group_bit $kind]} {
                set bit [dict get $group_bit $kind]
                set unit($column,$row) unit[dict get $next_unit $kind]
                dict incr next_unit $kind
                set gates($column,$row) [list trim${bit}b trim$bit raise]
            } elseif {$kind eq "S"} {
                set unit($column,$row) unit32
                set gates($column,$row) [list spare spareb vss]
            }
        }
    }

    # buses from the map, then one column pitch for the widest gap so that the centroids hold
    # in microns too. The last bus of each gap is a vss shield against the next column's unit
    # gates on ib.
    set widest 0
    for {set column 0} {$column < $columns} {incr column} {
        set buses($column) {}
        set needed {}
        for {set row 0} {$row < $rows} {incr row} {
            if {[info exists gates($column,$row)]} {
                lassign $gates($column,$row) a b drain
                lappend needed $a $b
                if {$drain eq "vss"} { set buses($column) [list vss] }
            }
        }
        if {$needed ne ""} {
            set buses($column) [list {*}$buses($column) raise lower {*}[lsort -unique $needed] shield]
            set widest [expr {max($widest, [llength $buses($column)])}]
        }
    }
    set column_pitch [expr {10.57 + 3.4 + $bus_pitch * $widest + 10.0}]
    for {set column 0} {$column < $columns} {incr column} {
        set centre($column) [expr {9.5 + $column_pitch * $column}]
        if {$buses($column) ne ""} {
            set island($column) [expr {$centre($column) + 10.57}]
        }
    }
    set array_right [expr {$centre([expr {$columns - 1}]) + 9.3}]

    # unit sources, their wells and vdda taps
    set placement_file [open $out/trim_dac_placement.txt w]
    puts $placement_file "# unit kind column row x_um y_um, the centre of each unit source's gate in trim_dac"
    for {set column 0} {$column < $columns} {incr column} {
        set xc $centre($column)
        for {set row 0} {$row < $rows} {incr row} {
            set y [expr {$array_y + $pitch * $row}]
            set kind $site($column,$row)
            device pfet_01v8 U${column}_$row $xc $y w 0.42 l $unit_l nf 1 m 1 guard 0 polycov 80
            rect m1 [expr {$xc - 9.0}] [expr {$y - 0.15}] [expr {$xc - 8.03}] [expr {$y + 0.15}]
            mcon [expr {$xc - 8.85}] $y
            foreach tap [list [expr {$xc - 8.85}] [expr {$xc + 8.85}]] {
                if {$row == $rows - 1} break
                box values [expr {$tap - 0.085}]um [expr {$y + $pitch / 2 - 0.085}]um [expr {$tap + 0.085}]um [expr {$y + $pitch / 2 + 0.085}]um
                paint nsc
            }
            switch -- $kind {
                ring - X {
                    rect m1 [expr {$xc - 8.26}] $y [expr {$xc - 8.03}] [expr {$y + 0.645}]
                    rect m1 [expr {$xc - 8.26}] [expr {$y + 0.415}] [expr {$xc - 6.0}] [expr {$y + 0.645}]
                    rect m1 [expr {$xc + 6.0}] [expr {$y + 0.415}] [expr {$xc + 8.26}] [expr {$y + 0.645}]
                    rect m1 [expr {$xc + 8.03}] $y [expr {$xc + 8.26}] [expr {$y + 0.645}]
                    set name dummy
                }
                D {
                    via1 $xc [expr {$y + 0.53}]
                    rect m1 [expr {$xc + 6.0}] [expr {$y + 0.415}] [expr {$xc + 8.26}] [expr {$y + 0.645}]
                    rect m1 [expr {$xc + 8.03}] $y [expr {$xc + 8.26}] [expr {$y + 0.645}]
                    set name diode
                }
                default {
                    via1 $xc [expr {$y + 0.53}]
                    set name $unit($column,$row)
                }
            }
            puts $placement_file [format "%s %s %d %d %.3f %.3f" $name [string map {ring d} $kind] $column $row $xc $y]
        }
        set bottom [expr {$array_y - 0.71}]
        set top [expr {$array_y + $pitch * ($rows - 1) + 0.71}]
        foreach tap [list [expr {$xc - 8.85}] [expr {$xc + 8.85}]] {
            rect nsd [expr {$tap - 0.205}] [expr {$bottom + 0.3}] [expr {$tap + 0.205}] [expr {$top - 0.3}]
            rect li [expr {$tap - 0.085}] [expr {$bottom + 0.3}] [expr {$tap + 0.085}] [expr {$top + 0.75}]
            mcon $tap [expr {$top + 0.75}]
        }
        rect nwell [expr {$xc - 9.3}] $bottom [expr {$xc + 9.3}] $top
        rect m1 [expr {$xc - 9.0}] [expr {$column == 0 ? $rail_vdda : $bottom - 0.6}] [expr {$xc - 8.7}] [expr {$top + 0.9}]
        rect m2 [expr {$xc - 0.13}] [expr {$array_y + 0.4}] [expr {$xc + 0.13}] [expr {$top + 1.55}]
    }
    close $placement_file

    # rails over the array: vdda on metal1, ib on metal2
    set top [expr {$array_y + $pitch * ($rows - 1) + 0.71}]
    set trim_top $top
    rect m1 [expr {$centre(0) - 9.0}] [expr {$top + 0.6}] $array_right [expr {$top + 0.9}]
    rect m2 [expr {$centre(0) - 0.13}] [expr {$top + 1.25}] [expr {$centre([expr {$columns - 1}]) + 0.13}] [expr {$top + 1.55}]
    pin vdda m1 [expr {$centre(0) - 8.0}] [expr {$top + 0.75}]
    pin ib m2 $centre(0) [expr {$top + 1.4}]

    # steering pairs in their own wells on the unit nodes: the switch to raise (or to vss for the
    # spare) left, a tap on the unit node, the switch to lower right
    for {set column 0} {$column < $columns} {incr column} {
        if {![info exists island($column)]} continue
        set xc $centre($column)
        set xi $island($column)
        for {set row 1} {$row < $rows - 1} {incr row} {
            if {![info exists gates($column,$row)]} continue
            lassign $gates($column,$row) gate_a gate_b drain
            set y [expr {$array_y + $pitch * $row}]

            rect m1 [expr {$xc + 8.03}] [expr {$y - 0.15}] [expr {$xc + 8.9}] [expr {$y + 0.15}]
            rect m1 [expr {$xc + 8.6}] [expr {$y - 1.2}] [expr {$xc + 8.9}] [expr {$y + 0.15}]
            rect m1 [expr {$xc + 8.6}] [expr {$y - 1.2}] [expr {$xi + 1.535}] [expr {$y - 1.0}]
            rect m1 [expr {$xi + 1.235}] [expr {$y - 1.2}] [expr {$xi + 1.535}] [expr {$y + 0.15}]

            rect nwell $xi [expr {$y - 0.71}] [expr {$xi + 2.77}] [expr {$y + 0.71}]
            device pfet_01v8 A${column}_$row [expr {$xi + 0.545}] $y w 0.42 l 0.15 nf 1 m 1 guard 0
            device pfet_01v8 B${column}_$row [expr {$xi + 2.225}] $y w 0.42 l 0.15 nf 1 m 1 guard 0
            rect nsd [expr {$xi + 1.18}] [expr {$y - 0.205}] [expr {$xi + 1.59}] [expr {$y + 0.205}]
            box values [expr {$xi + 1.3}]um [expr {$y - 0.085}]um [expr {$xi + 1.47}]um [expr {$y + 0.085}]um
            paint nsc
            mcon [expr {$xi + 1.385}] $y
            rect li [expr {$xi + 1.3}] [expr {$y - 0.165}] [expr {$xi + 1.47}] [expr {$y + 0.165}]

            # unused gate contacts grown to the metal1 minimum area
            rect m1 [expr {$xi + 0.4}] [expr {$y - 0.705}] [expr {$xi + 0.69}] [expr {$y - 0.415}]
            rect m1 [expr {$xi + 2.08}] [expr {$y + 0.415}] [expr {$xi + 2.37}] [expr {$y + 0.705}]
            rect m1 [expr {$xi + 0.765}] [expr {$y - 0.15}] [expr {$xi + 2.005}] [expr {$y + 0.15}]

            set bus [bus_x $column $drain]
            via1 [expr {$xi + 0.325}] $y
            rect m2 [expr {$xi + 0.195}] [expr {$y - 0.1}] $bus [expr {$y + 0.1}]
            via2 $bus $y

            set bus [bus_x $column lower]
            rect m1 [expr {$xi + 2.445}] [expr {$y - 0.15}] $bus [expr {$y + 0.15}]
            via1 $bus $y
            via2 $bus $y

            foreach {gate x sign} [list $gate_a [expr {$xi + 0.545}] 1 $gate_b [expr {$xi + 2.225}] -1] {
                set bus [bus_x $column $gate]
                set pad [expr {$y + $sign * 0.53}]
                set track [expr {$y + $sign * 1.0}]
                via1 $x $pad
                rect m2 [expr {$x - 0.13}] [expr {min($pad, $track) - 0.1}] [expr {$x + 0.13}] [expr {max($pad, $track) + 0.1}]
                rect m2 [expr {$x - 0.13}] [expr {$track - 0.1}] $bus [expr {$track + 0.1}]
                via2 $bus $track
            }
        }
    }

    # channel under the array: one metal2 track for each signal, the buses drop on theirs
    set signals {raise lower vss trim4 trim4b trim3 trim3b trim2 trim2b trim1 trim1b trim0 trim0b spare spareb}
    set channel_top [expr {$array_y - 1.5}]
    set index 0
    foreach signal $signals {
        set lane($signal) [expr {$channel_top - 0.6 * $index}]
        incr index
    }
    set channel_right 0
    for {set column 0} {$column < $columns} {incr column} {
        if {![info exists island($column)]} continue
        foreach signal $buses($column) {
            set bus [bus_x $column $signal]
            set channel_right [expr {max($channel_right, $bus)}]
            set net [string map {shield vss} $signal]
            rect m3 [expr {$bus - 0.15}] $lane($net) [expr {$bus + 0.15}] [expr {$array_y + $pitch * ($rows - 2) + 1.0}]
            via2 $bus $lane($net)
        }
    }
    foreach signal $signals {
        rect m2 0 [expr {$lane($signal) - 0.1}] [expr {$channel_right + 0.2}] [expr {$lane($signal) + 0.1}]
        if {![string match *b $signal]} {
            pin $signal m2 0.2 $lane($signal)
        }
    }

    # inverters for the trim and spare bits under the first dummy column, each device in its own
    # guard ring; the pmos wells are joined to one
    set nmos_y 2.2
    set pmos_y 6.2
    set middle [expr {($nmos_y + $pmos_y) / 2}]
    set index 0
    foreach bit {trim0 trim1 trim2 trim3 trim4 spare} {
        set xv [expr {3.0 + 3.0 * $index}]
        incr index
        device pfet_01v8 P$index $xv $pmos_y w 0.84 l 0.15 nf 1 m 1 guard 1
        device nfet_01v8 N$index $xv $nmos_y w 0.42 l 0.15 nf 1 m 1 guard 1

        rect m1 [expr {$xv - 0.15}] [expr {$nmos_y + [gate 0.42]}] [expr {$xv + 0.15}] [expr {$pmos_y - [gate 0.84 p]}]
        set pad [expr {$pmos_y + [gate 0.84 p]}]
        rect m1 [expr {$xv - 0.145}] [expr {$pad - 0.115}] [expr {$xv + 0.145}] [expr {$pad + 0.175}]
        set pad [expr {$nmos_y - [gate 0.42]}]
        rect m1 [expr {$xv - 0.145}] [expr {$pad - 0.175}] [expr {$xv + 0.145}] [expr {$pad + 0.115}]
        via1 $xv [expr {$middle + 0.4}]
        via2 $xv [expr {$middle + 0.4}]
        rect m3 [expr {$xv - 0.15}] [expr {$middle + 0.4}] [expr {$xv + 0.15}] $lane($bit)
        via2 $xv $lane($bit)

        foreach y [list $pmos_y $nmos_y] {
            rect m1 [expr {$xv + [side 0.15]}] [expr {$y - 0.15}] [expr {$xv + 1.05}] [expr {$y + 0.15}]
            rect m1 [expr {$xv - 1.05}] [expr {$y - 0.15}] [expr {$xv - [side 0.15]}] [expr {$y + 0.15}]
            mcon [expr {$xv - 0.79}] $y
        }
        rect m1 [expr {$xv + 0.75}] [expr {$nmos_y - 0.15}] [expr {$xv + 1.05}] [expr {$pmos_y + 0.15}]
        via1 [expr {$xv + 0.9}] [expr {$middle - 0.4}]
        via2 [expr {$xv + 0.9}] [expr {$middle - 0.4}]
        rect m3 [expr {$xv + 0.75}] [expr {$middle - 0.4}] [expr {$xv + 1.05}] $lane(${bit}b)
        via2 [expr {$xv + 0.9}] $lane(${bit}b)

        rect m1 [expr {$xv - 1.05}] $pmos_y [expr {$xv - 0.75}] [expr {$rail_vdda + 0.15}]
        rect m1 [expr {$xv - 1.05}] [expr {$rail_vss - 0.15}] [expr {$xv - 0.75}] $nmos_y
    }
    rect nwell 1.945 [expr {$pmos_y - 1.515}] [expr {3.0 * $index + 1.055}] [expr {$pmos_y + 1.515}]
    rect m1 [expr {$centre(0) - 9.0}] [expr {$rail_vdda - 0.15}] [expr {3.0 * $index + 1.2}] [expr {$rail_vdda + 0.15}]
    rect m1 1.4 [expr {$rail_vss - 0.15}] [expr {3.0 * $index + 1.2}] [expr {$rail_vss + 0.15}]
    via1 1.6 $rail_vss
    via2 1.6 $rail_vss
    rect m3 1.45 $rail_vss 1.75 $lane(vss)
    via2 1.6 $lane(vss)
    check trim_dac
    gds write $out/trim_dac.gds
}

# core: the pixel inside an n-well ring on vddpix and a substrate ring, the comparator's place,
# and the trim array; every port is brought to the bottom edge or labelled on the cell below
proc draw_core {} {
    global out lane trim_top
    cellname create core
    load core

    set pixel_x 6.0
    set pixel_y 6.0
    set trim_x 75.0
    set trim_y 3.0
    getcell pixel child 0 0 parent ${pixel_x}um ${pixel_y}um
    identify xpixel
    getcell trim_dac child 0 0 parent ${trim_x}um ${trim_y}um
    identify xtrim
    select clear

    # n-well ring on vddpix, thick-oxide taps as in the pixel
    set x1 [expr {$pixel_x - 2.0}]
    set y1 [expr {$pixel_y - 2.0}]
    set x2 [expr {$pixel_x + 16.6 + 2.0}]
    set y2 [expr {$pixel_y + 21.4 + 2.0}]
    rect nwell [expr {$x1 - 0.8}] [expr {$y1 - 0.8}] [expr {$x2 + 0.8}] [expr {$y1 + 0.8}]
    rect nwell [expr {$x1 - 0.8}] [expr {$y2 - 0.8}] [expr {$x2 + 0.8}] [expr {$y2 + 0.8}]
    rect nwell [expr {$x1 - 0.8}] [expr {$y1 - 0.8}] [expr {$x1 + 0.8}] [expr {$y2 + 0.8}]
    rect nwell [expr {$x2 - 0.8}] [expr {$y1 - 0.8}] [expr {$x2 + 0.8}] [expr {$y2 + 0.8}]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::guard_ring_draw mvnsc mvnsd

    # substrate ring outside it
    set x1 [expr {$x1 - 2.0}]
    set y1 [expr {$y1 - 2.0}]
    set x2 [expr {$x2 + 2.0}]
    set y2 [expr {$y2 + 2.0}]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::subconn_guard_draw
    set ring_right $x2
    set ring_bottom $y1

    # vddpix, vrst and col down to the bottom edge; vddpix takes the n-well ring on its way
    set x [expr {$pixel_x + 11.4 - [side 0.6]}]
    rect m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$pixel_y + 0.2}]
    mcon $x [expr {$pixel_y - 2.0}]
    via1 $x [expr {$pixel_y - 2.0}]
    pin vddpix m2 $x 0.2
    foreach {name x} {vrst 10.1 col 14.1} {
        set x [expr {$pixel_x + $x}]
        rect m1 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$pixel_y + 0.2}]
        pin $name m1 $x 0.2
    }

    # row lines out over the rings and down
    foreach {name y x} {sel 4.5 28.0 rst 5.1 28.8 ovf 5.7 29.6} {
        set y [expr {$pixel_y + $y}]
        rect m2 [expr {$pixel_x + 16.4}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        rect m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$y + 0.15}]
        pin $name m2 $x 0.2
    }

    # vss: the pixel's strip to the substrate ring, the ring along the bottom to the trim array
    set y [expr {$pixel_y + 12.0}]
    via1 [expr {$pixel_x + 16.3}] $y
    rect m2 [expr {$pixel_x + 16.3}] [expr {$y - 0.15}] $ring_right [expr {$y + 0.15}]
    via1 $ring_right $y
    mcon $ring_right $y
    foreach x [list [expr {$ring_right - 2.0}] $ring_right] {
        mcon $x $ring_bottom
    }
    rect m1 [expr {$ring_right - 2.15}] [expr {$ring_bottom - 0.15}] [expr {$trim_x + 1.7}] [expr {$ring_bottom + 0.15}]
    rect m1 [expr {$trim_x + 1.4}] [expr {$ring_bottom - 0.15}] [expr {$trim_x + 1.7}] [expr {$trim_y + 0.55}]
    pin vss m1 [expr {$ring_right + 2.0}] $ring_bottom

    # pd and ofd stay inside the pixel
    pin_over pd m1 [expr {$pixel_x + 5.0}] [expr {$pixel_y + 4.45}]
    pin_over ofd m4 [expr {$pixel_x + 6.2}] [expr {$pixel_y + 4.7}]

    # trim and spare bits from their lanes down to the bottom edge
    set index 0
    foreach name {trim4 trim3 trim2 trim1 trim0 spare} {
        set x [expr {$trim_x - 1.0 - 0.8 * $index}]
        set y [expr {$trim_y + $lane($name)}]
        rect m2 [expr {$x - 0.14}] [expr {$y - 0.1}] [expr {$trim_x + 0.5}] [expr {$y + 0.1}]
        via2 $x $y
        rect m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $y
        pin $name m3 $x 0.2
        incr index
    }
    pin_over vdda m1 [expr {$trim_x + 4.0}] [expr {$trim_y + $trim_top + 0.75}]
    pin_over ib_trim m2 [expr {$trim_x + 9.5}] [expr {$trim_y + $trim_top + 1.4}]

    # the comparator's ports, held for its layout
    set index 0
    foreach name {cin vthr cmp cal ib_cmp gain} {
        set x [expr {36.0 + 3.0 * $index}]
        rect m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 3.0
        pin $name m3 $x 0.2
        incr index
    }

    check core
    gds write $out/core.gds
}

if {[catch {
    draw_pixel
    draw_trim_dac
    draw_core
} problem]} {
    puts stderr "layout/core.tcl: $::errorInfo"
    exit 1
}
exit 0
