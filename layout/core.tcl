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

# one cell of the kit's generator for each size, placed by its origin and turned by orient
proc device {type name x y args} {
    global devices
    set orient {}
    if {[dict exists $args orient]} {
        set orient [dict get $args orient]
        dict unset args orient
    }
    set key [list $type {*}$args]
    if {![info exists devices($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$type new {*}$args
        set devices($key) [instance list celldef new]
        select cell new
        delete
    }
    getcell $devices($key) {*}$orient child 0 0 parent ${x}um ${y}um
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

# Magic reports a file that it cannot write and goes on, so the file itself is checked. After a
# full-rule check or an earlier GDS write, Magic leaves the RPM layer of a poly resistor out of
# the stream until a check in the fast style has run, so one runs first.
proc write_gds {cell} {
    global out
    drc style drc(fast)
    select top cell
    drc check
    drc catchup
    select clear
    file delete -force $out/$cell.gds
    gds write $out/$cell.gds
    if {![file exists $out/$cell.gds]} {
        error "$cell: $out/$cell.gds was not written"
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
    device nfet_g5v0d10v5 M2 7.6 $row w 0.5 l 0.5 nf 1 m 1 guard 0 topc 0
    device nfet_g5v0d10v5 M1 9.2 $row w 0.5 l 0.5 nf 1 m 1 guard 0 topc 0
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

    # row lines to the right edge. rst and ovf leave their gates from below and pass under the
    # vddpix drop on metal3, because their edges would otherwise couple onto pd.
    set x 13.2
    set y 4.5
    set top [expr {$row + [gate 1]}]
    via1 $x $top
    rect m2 [expr {$x - 0.15}] [expr {$top - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] $pixel_width [expr {$y + 0.15}]
    pin sel m2 [expr {$pixel_width - 0.2}] $y
    foreach {name x y turn} {ovf 7.6 1.2 15.9 rst 9.2 2.1 15.1} {
        set bottom [expr {$row - [gate 0.5]}]
        via1 $x $bottom
        rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$bottom + 0.15}]
        via2 $x $y
        rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$turn + 0.15}] [expr {$y + 0.15}]
        via2 $turn $y
        rect m2 [expr {$turn - 0.15}] [expr {$y - 0.15}] $pixel_width [expr {$y + 0.15}]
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
    write_gds pixel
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

# the two steering gates of a unit, up and down to their buses on metal2
proc gate_drops {column y gate_a xa gate_b xb} {
    foreach {gate x sign} [list $gate_a $xa 1 $gate_b $xb -1] {
        set bus [bus_x $column $gate]
        set pad [expr {$y + $sign * 0.53}]
        set track [expr {$y + $sign * 1.0}]
        via1 $x $pad
        rect m2 [expr {$x - 0.13}] [expr {min($pad, $track) - 0.1}] [expr {$x + 0.13}] [expr {max($pad, $track) + 0.1}]
        rect m2 [expr {$x - 0.13}] [expr {$track - 0.1}] $bus [expr {$track + 0.1}]
        via2 $bus $track
    }
}

proc bus_x {column name} {
    global island buses bus_pitch
    expr {$island($column) + 3.4 + $bus_pitch * [lsearch -exact $buses($column) $name]}
}

# the spare's steering pair: the switch to lower in the unit column's well on vdda, the switch
# to vss and the tap in a well on the unit node, and the drain to lower over both on metal4
proc spare_row {column xc xi y gate_a gate_b} {
    set xb [expr {$xc + 9.7}]
    set xa [expr {$xi + 1.5}]
    set xt [expr {$xa + 0.84}]

    rect m1 [expr {$xc + 8.03}] [expr {$y - 0.15}] [expr {$xb - 0.22}] [expr {$y + 0.15}]
    rect m1 [expr {$xc + 8.6}] [expr {$y - 1.2}] [expr {$xc + 8.9}] [expr {$y + 0.15}]
    rect m1 [expr {$xc + 8.6}] [expr {$y - 1.2}] [expr {$xt + 0.15}] [expr {$y - 1.0}]
    rect m1 [expr {$xt - 0.15}] [expr {$y - 1.2}] [expr {$xt + 0.15}] [expr {$y + 0.15}]

    rect nwell [expr {$xc + 9.0}] [expr {$y - 0.71}] [expr {$xb + 0.545}] [expr {$y + 0.71}]
    rect nwell [expr {$xa - 0.545}] [expr {$y - 0.71}] [expr {$xt + 0.385}] [expr {$y + 0.71}]
    device pfet_01v8 A${column}_spare $xa $y w 0.42 l 0.15 nf 1 m 1 guard 0
    device pfet_01v8 B${column}_spare $xb $y w 0.42 l 0.15 nf 1 m 1 guard 0
    rect nsd [expr {$xt - 0.205}] [expr {$y - 0.205}] [expr {$xt + 0.205}] [expr {$y + 0.205}]
    box values [expr {$xt - 0.085}]um [expr {$y - 0.085}]um [expr {$xt + 0.085}]um [expr {$y + 0.085}]um
    paint nsc
    mcon $xt $y
    rect li [expr {$xt - 0.085}] [expr {$y - 0.165}] [expr {$xt + 0.085}] [expr {$y + 0.165}]
    rect m1 [expr {$xa + 0.22}] [expr {$y - 0.15}] $xt [expr {$y + 0.15}]

    rect m1 [expr {$xa - 0.145}] [expr {$y - 0.705}] [expr {$xa + 0.145}] [expr {$y - 0.415}]
    rect m1 [expr {$xb - 0.145}] [expr {$y + 0.415}] [expr {$xb + 0.145}] [expr {$y + 0.705}]

    set bus [bus_x $column vss]
    via1 [expr {$xa - 0.22}] $y
    rect m2 [expr {$xa - 0.35}] [expr {$y - 0.1}] $bus [expr {$y + 0.1}]
    via2 $bus $y

    set x [expr {$xb + 0.22}]
    set bus [bus_x $column lower]
    via1 $x $y
    via2 $x $y
    via3 $x $y
    rect m4 $x [expr {$y - 0.15}] $bus [expr {$y + 0.15}]
    via3 $bus $y

    gate_drops $column $y $gate_a $xa $gate_b $xb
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

    # steering pairs in their own wells on the unit nodes: the switch to raise left, a tap on the
    # unit node, the switch to lower right
    for {set column 0} {$column < $columns} {incr column} {
        if {![info exists island($column)]} continue
        set xc $centre($column)
        set xi $island($column)
        for {set row 1} {$row < $rows - 1} {incr row} {
            if {![info exists gates($column,$row)]} continue
            lassign $gates($column,$row) gate_a gate_b drain
            set y [expr {$array_y + $pitch * $row}]

            if {$drain eq "vss"} {
                spare_row $column $xc $xi $y $gate_a $gate_b
                continue
            }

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

            gate_drops $column $y $gate_a [expr {$xi + 0.545}] $gate_b [expr {$xi + 2.225}]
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
    write_gds trim_dac
}

# comparator
#
# Sizes as in xschem/comparator.sch: model, w and l in um for each device. XM2 is drawn as
# tail_units units of its w and l around XM1, in tail_rows rows, and each input device as
# pair_units units of w / pair_units. The integrating capacitors are cap_w by cap_l, the gate
# capacitors XC3 and XC4 gate_cap_w by gate_cap_l, and the gate resistors XR1 and XR2
# gate_res_w by gate_res_l, each drawn straight.
set comparator_devices {
    M1  {pfet_01v8 1 2}
    M2  {pfet_01v8 1 2}
    M3  {pfet_01v8 1 0.15}
    M4  {pfet_01v8_lvt 16 0.5}
    M5  {pfet_01v8_lvt 16 0.5}
    M6  {pfet_01v8_lvt 2 0.35}
    M7  {pfet_01v8_lvt 2 0.35}
    M8  {nfet_01v8 0.5 0.15}
    M9  {nfet_01v8 0.5 0.15}
    M10 {nfet_01v8 0.42 1}
    M11 {nfet_01v8 0.42 1}
    M12 {nfet_01v8 0.42 0.15}
    M13 {nfet_01v8 0.42 0.15}
    M14 {pfet_01v8 0.84 0.15}
    M15 {nfet_01v8 0.42 0.15}
    M16 {pfet_01v8 0.84 0.15}
    M17 {nfet_01v8 0.42 0.15}
    M18 {pfet_01v8 0.84 0.15}
    M19 {nfet_01v8 0.42 0.15}
    M20 {pfet_01v8 0.84 0.15}
    M21 {pfet_01v8 0.84 0.15}
    M22 {nfet_01v8 0.42 0.15}
    M23 {nfet_01v8 0.42 0.15}
    M24 {pfet_01v8 0.84 0.15}
    M25 {pfet_01v8 0.84 0.15}
    M26 {nfet_01v8 0.42 0.15}
    M27 {nfet_01v8 0.42 0.15}
    M28 {pfet_01v8 0.84 0.15}
    M29 {nfet_01v8 0.42 0.15}
    M30 {nfet_01v8_lvt 0.42 0.15}
    M31 {pfet_01v8_lvt 0.84 0.35}
    M32 {nfet_01v8_lvt 0.42 0.15}
    M33 {pfet_01v8_lvt 0.84 0.35}
    M34 {nfet_01v8_lvt 0.42 0.15}
    M35 {pfet_01v8_lvt 0.84 0.35}
    M36 {pfet_01v8 0.42 0.15}
    M37 {pfet_01v8 0.42 0.15}
    M38 {pfet_01v8 0.84 0.15}
    M39 {nfet_01v8 0.42 0.15}
    M40 {pfet_01v8 0.84 0.15}
    M41 {nfet_01v8 0.42 0.15}
}
set tail_units 36
set tail_rows 3
set pair_units 2
set cap_w 7
set cap_l 7
set gate_cap_w 14
set gate_cap_l 14
set gate_res_w 0.35
set gate_res_l 50

proc model {name} { global comparator_devices; lindex [dict get $comparator_devices $name] 0 }
proc device_w {name} { global comparator_devices; lindex [dict get $comparator_devices $name] 1 }
proc device_l {name} { global comparator_devices; lindex [dict get $comparator_devices $name] 2 }

# offsets of a comparator device's source and drain contacts and of its gate contacts
proc strip_of {name} { side [device_l $name] }
proc pad_of {name} { gate [device_w $name] [string index [model $name] 0] }

# a device of the table, or with w, id (for units) and orient given; each gate contact of an
# upright device is grown outward to the metal1 area
proc mos {name x y args} {
    set w [device_w $name]
    set id $name
    set orient {}
    foreach key {w id orient} {
        if {[dict exists $args $key]} {
            set $key [dict get $args $key]
            dict unset args $key
        }
    }
    set l [device_l $name]
    set turned [expr {$orient eq "" ? {} : [list orient $orient]}]
    device [model $name] $id $x $y w $w l $l nf 1 m 1 guard 0 {*}$turned {*}$args
    if {$orient ne ""} return
    set half [expr {max(0.145, $l / 2.0 - 0.02)}]
    set pad [gate $w [string index [model $name] 0]]
    rect m1 [expr {$x - $half}] [expr {$y + $pad - 0.115}] [expr {$x + $half}] [expr {$y + $pad + 0.175}]
    rect m1 [expr {$x - $half}] [expr {$y - $pad - 0.175}] [expr {$x + $half}] [expr {$y - $pad + 0.115}]
}

# a height rounded up to the next tenth of a micron
proc tenth {y} { expr {ceil($y * 10 - 1e-6) / 10.0} }

# the line beside a device, where its source and drain contacts are brought out
proc beside {x sign} { expr {$x + $sign * 0.9} }

proc hwire {layer x1 x2 y {width 0.2}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

# m1 from a device's source or drain contact (sign -1 left, 1 right) out to the line beside it
proc strip_bar {name x y sign {reach 1.05}} {
    set inner [expr {$x + $sign * ([strip_of $name] - 0.115)}]
    hwire m1 $inner [expr {$x + $sign * $reach}] $y 0.3
}

# stacked vias from metal1 to metal3
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# tap strip along a rail: p for vss, n for vdda
proc tap_row {type x1 x2 y} {
    if {$type eq "p"} {
        rect psd $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
        rect psc [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    } else {
        rect nsd $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
        rect nsc [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    }
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

proc draw_comparator {} {
    global out comparator_devices tail_units tail_rows pair_units cap_w cap_l comparator_exit
    global gate_cap_w gate_cap_l gate_res_w gate_res_l
    cellname create comparator
    load comparator

    # Floor plan, upward: logic, latch, the bus to the trim array, the pair between the
    # capacitors, the tail switch, the tail source and the gate capacitors. x = 0 is the axis of
    # symmetry, with raise, outa and gate_in on the left. The integrating nodes come up at +-node
    # beside the latch, the capacitors lie outside them, and side is the half width of the
    # widest row. The gate resistors run straight up both outer edges at +-res_x.
    set track 0.5
    set latch_x(pair) 2.0
    set latch_x(out_reset) [expr {$latch_x(pair) + 1.6}]
    set reset_line [expr {[strip_of M10] + 0.655}]
    set latch_x(reset) [expr {$latch_x(out_reset) + 1.5 + $reset_line}]
    set latch_x(inverter) [expr {$latch_x(reset) + $reset_line + 1.5}]
    set latch_x(strobe) [expr {$latch_x(inverter) + 1.8}]
    set latch_x(pull) [expr {$latch_x(strobe) + 2.7}]
    set node [expr {$latch_x(reset) - $reset_line}]
    set node_x(raise) [expr {-$node}]
    set node_x(lower) $node

    set unit_w [expr {[device_w M4] / double($pair_units)}]
    set unit_strip [expr {max([strip_of M4], [strip_of M5])}]
    set pair_pitch [expr {2 * $unit_strip + 0.81}]
    set half_row [expr {($pair_units + 0.5) * $pair_pitch}]
    set tap_x [expr {$half_row + $unit_strip + 0.145 + 0.27 + 0.205}]
    set pair_edge [expr {$tap_x + 0.385}]
    set cap_edge [expr {max($node + 0.25 + 1.55, $pair_edge)}]
    set cap_x [expr {$cap_edge + $cap_w / 2.0}]
    set cap_outer [expr {$cap_edge + $cap_w + 1.66}]

    set columns [expr {int(ceil(($tail_units + 1) / double($tail_rows)))}]
    if {$columns % 2 == 0} { incr columns }
    set column_pitch [expr {[device_w M2] + 1.3}]
    set tail_edge [expr {($columns - 1) / 2.0 * $column_pitch + [device_w M2] / 2.0 + 0.8}]

    # gate capacitors' inner edges and the drops from their top plates to the gate lines
    set gate_gap 2.0
    set gate_cap_x [expr {$gate_gap + $gate_cap_w / 2.0}]
    set gate_feed 3.0

    set side [expr {max($cap_outer, $tail_edge, $latch_x(pull) + 1.5, $gate_cap_x + $gate_cap_w / 2.0 + 0.2)}]
    set spine_vdda [expr {-$side - 0.94}]
    set spine_vss [expr {$side + 1.35}]
    set res_x [expr {$side + 2.4}]
    set right_edge [expr {$res_x + 0.9}]

    # logic rows: vss rail, nmos, a channel of six tracks, pmos, vdda rail
    set rail_vss 0.5
    set nmos_y 1.6
    set level0 2.6
    for {set k 1} {$k <= 6} {incr k} {
        set level($k) [expr {$level0 + $track * ($k - 1)}]
    }
    set pmos_y 6.3
    set rail_vdda 7.6

    # logic columns, nmos under pmos
    set logic {
        nand2a -13.2 M26 M24
        nand2b -10.4 M27 M25
        inv_cal -7.6 M29 M28
        tg_cal -4.8 M32 M33
        tg_in -2.0 M30 M31
        tg_ref 2.0 M34 M35
        inv_cmp 4.8 M15 M14
        nand1a 7.6 M22 M20
        nand1b 10.4 M23 M21
    }
    foreach {column x n p} $logic {
        set at($column) $x
        mos $n $x $nmos_y
        mos $p $x $pmos_y
        foreach sign {-1 1} {
            strip_bar $n $x $nmos_y $sign
            strip_bar $p $x $pmos_y $sign
        }
    }

    # lines beside the devices
    set lines [list \
        nand2a -1 $nmos_y $level(1)  nand2a -1 $pmos_y $rail_vdda  nand2a 1 $level(1) $pmos_y \
        nand2b 1 $rail_vss $nmos_y  nand2b 1 $pmos_y $rail_vdda \
        inv_cal -1 $rail_vss $nmos_y  inv_cal -1 $pmos_y $rail_vdda  inv_cal 1 $nmos_y $pmos_y \
        tg_cal -1 $nmos_y $pmos_y  tg_cal 1 $nmos_y $pmos_y \
        tg_in -1 $nmos_y $pmos_y  tg_in 1 $nmos_y $pmos_y \
        tg_ref -1 $nmos_y $pmos_y  tg_ref 1 $nmos_y $pmos_y \
        inv_cmp -1 $rail_vss $level(4)  inv_cmp -1 $pmos_y $rail_vdda  inv_cmp 1 $nmos_y $pmos_y \
        nand1a -1 $nmos_y $level(2)  nand1a -1 $level(3) $rail_vdda  nand1a 1 $level(2) $pmos_y \
        nand1b 1 $rail_vss $nmos_y  nand1b 1 $pmos_y $rail_vdda]
    foreach {column sign y1 y2} $lines {
        vwire m1 [beside $at($column) $sign] $y1 $y2 0.3
    }

    # nand series nodes and drains, inside between the switches
    foreach {a b} {nand2a nand2b nand1a nand1b tg_cal tg_in} {
        foreach y [list $nmos_y $pmos_y] {
            hwire m1 [beside $at($a) 1] [beside $at($b) -1] $y 0.3
        }
    }

    # gates, split where nmos and pmos differ
    set n_top [expr {$nmos_y + [pad_of M15] - 0.115}]
    set p_bottom [expr {$pmos_y - [pad_of M14] + 0.115}]
    foreach column {nand2a nand2b inv_cal inv_cmp nand1a nand1b} {
        vwire m1 $at($column) $n_top $p_bottom 0.29
    }
    foreach {column n_level p_level} {tg_cal 4 5 tg_in 3 4 tg_ref 3 4} {
        vwire m1 $at($column) $n_top [expr {$level($n_level) + 0.13}] 0.29
        vwire m1 $at($column) [expr {$level($p_level) - 0.13}] $p_bottom 0.29
    }

    # channel tracks: net, level, ends, joined points
    set tracks [list \
        gainb 1 [beside $at(nand2a) -1] $at(nand1b) [list [beside $at(nand2a) -1] [beside $at(nand2a) 1] $at(nand1b)] \
        gain 2 $at(nand2b) [beside $at(nand1a) 1] [list $at(nand2b) [beside $at(nand1a) -1] [beside $at(nand1a) 1]] \
        calb 3 [beside $at(inv_cal) 1] $at(tg_in) [list [beside $at(inv_cal) 1] $at(tg_in)] \
        vdda 3 $at(tg_ref) [beside $at(nand1a) -1] [list $at(tg_ref) [beside $at(nand1a) -1]] \
        cal 4 $at(inv_cal) $at(tg_in) [list $at(inv_cal) $at(tg_cal) $at(tg_in)] \
        vss 4 $at(tg_ref) [beside $at(inv_cmp) -1] [list $at(tg_ref) [beside $at(inv_cmp) -1]] \
        calb 5 [beside $at(inv_cal) 1] $at(tg_cal) [list [beside $at(inv_cal) 1] $at(tg_cal)] \
        cmpb 5 0 [beside $at(inv_cmp) 1] [list [beside $at(inv_cmp) 1]] \
        setb 5 $at(nand1a) 8.3 [list $at(nand1a)] \
        ref 6 [beside $at(tg_cal) -1] [beside $at(tg_ref) -1] [list [beside $at(tg_cal) -1] [beside $at(tg_ref) -1]] \
        clearb 6 $at(nand2a) -8.3 [list $at(nand2a)]]
    foreach {net k x1 x2 points} $tracks {
        hwire m2 $x1 $x2 $level($k)
        foreach x $points {
            via1 $x $level($k)
        }
    }

    # ports from the bottom edge on metal3
    set port_x(in) [beside $at(tg_in) 1]
    set port_x(ref) [beside $at(tg_ref) -1]
    set port_x(cmp) $at(inv_cmp)
    set port_x(cal) -6.2
    set port_x(gain) 6.2
    set port_x(ib) [expr {-$side - 1.64}]
    foreach {net y} [list in $nmos_y ref $nmos_y cmp $level(4) cal $level(4) gain $level(2)] {
        vwire m3 $port_x($net) 0 $y 0.3
        if {$net in {in ref cmp}} {
            stack $port_x($net) $y
        } else {
            via2 $port_x($net) $y
        }
    }

    # logic rails and taps
    hwire m1 -14.6 $right_edge $rail_vss 0.3
    tap_row p -14.4 11.8 $rail_vss
    hwire m1 [expr {$spine_vdda - 0.3}] [expr {$latch_x(pull) + 1.05}] $rail_vdda 0.3
    tap_row n -14.4 11.8 $rail_vdda
    rect nwell -14.7 [expr {$pmos_y - 1.12}] 12.0 [expr {$rail_vdda + 0.4}]

    # latch rows: pmos on the logic's vdda rail, a channel, nmos, vss rail. cmpb runs along
    # both edges of the channel so that outa and outb each have it on one side.
    set latch_p_y [tenth [expr {$rail_vdda + 0.385 + 1.27 + [device_w M6] / 2.0 + 0.485}]]
    set latch(1) [tenth [expr {$latch_p_y + [pad_of M6] + 0.115 + 0.32}]]
    for {set k 2} {$k <= 4} {incr k} {
        set latch($k) [expr {$latch(1) + $track * ($k - 1)}]
    }
    set latch_n_y [tenth [expr {$latch(4) + 0.32 + [pad_of M8] + 0.115}]]
    set latch_vss [tenth [expr {$latch_n_y + [pad_of M8] + 0.085 + 0.235 + 0.205}]]
    set bus_lower [expr {$latch_vss + 0.6}]
    set bus_raise [expr {$bus_lower + 0.6}]

    # latch halves, mirrored about the axis
    foreach {sign n p out_reset reset inv_n inv_p strobe_n strobe_p pull output other node flag flag_level track_out} {
        -1 M8 M6 M12 M10 M17 M16 M39 M38 M36 outa outb raise clearb 6 2
        1 M9 M7 M13 M11 M19 M18 M41 M40 M37 outb outa lower setb 5 3
    } {
        set x [expr {$sign * $latch_x(pair)}]
        mos $n $x $latch_n_y
        mos $p $x $latch_p_y
        strip_bar $n $x $latch_n_y $sign
        strip_bar $p $x $latch_p_y $sign
        set line_out($output) [beside $x $sign]
        vwire m1 $line_out($output) $latch_p_y $latch_n_y 0.3
        strip_bar $n $x $latch_n_y [expr {-$sign}]
        vwire m1 [beside $x [expr {-$sign}]] $latch_n_y $latch_vss 0.3
        set gate_x($other) $x
        vwire m1 $x [expr {$latch_p_y + [pad_of $p] - 0.115}] [expr {$latch_n_y - [pad_of $n] + 0.115}] 0.29

        # pmos source and well tap on the node
        strip_bar $p $x $latch_p_y [expr {-$sign}]
        set tap [expr {$x - $sign * 0.955}]
        rect nsd [expr {$tap - 0.205}] [expr {$latch_p_y - 0.205}] [expr {$tap + 0.205}] [expr {$latch_p_y + 0.205}]
        rect nsc [expr {$tap - 0.085}] [expr {$latch_p_y - 0.085}] [expr {$tap + 0.085}] [expr {$latch_p_y + 0.085}]
        mcon $tap $latch_p_y
        rect li [expr {$tap - 0.085}] [expr {$latch_p_y - 0.165}] [expr {$tap + 0.085}] [expr {$latch_p_y + 0.165}]
        set well [expr {[pad_of $p] + 0.165}]
        rect nwell [expr {min($x + $sign * 0.645, $tap + $sign * -0.385)}] [expr {$latch_p_y - $well}] \
            [expr {max($x + $sign * 0.645, $tap + $sign * -0.385)}] [expr {$latch_p_y + $well}]
        via1 [beside $x [expr {-$sign}]] $latch_p_y
        hwire m2 [beside $x [expr {-$sign}]] $node_x($node) $latch_p_y 0.26

        set x [expr {$sign * $latch_x(out_reset)}]
        mos $out_reset $x $latch_n_y
        strip_bar $out_reset $x $latch_n_y [expr {-$sign}] 0.85
        strip_bar $out_reset $x $latch_n_y $sign
        vwire m1 [beside $x $sign] $latch_n_y $latch_vss 0.3
        vwire m1 $x [expr {$latch_n_y - [pad_of $out_reset] + 0.115}] [expr {$latch(4) - 0.13}] 0.29
        via1 $x $latch(4)

        set x [expr {$sign * $latch_x(reset)}]
        mos $reset $x $latch_n_y
        strip_bar $reset $x $latch_n_y [expr {-$sign}] [expr {$reset_line + 0.15}]
        vwire m1 $node_x($node) $latch_p_y $latch_n_y 0.3
        strip_bar $reset $x $latch_n_y $sign [expr {$reset_line + 0.15}]
        vwire m1 [expr {$x + $sign * $reset_line}] $latch_n_y $latch_vss 0.3
        vwire m1 $x [expr {$latch_n_y - [pad_of $reset] + 0.115}] [expr {$latch(4) - 0.13}] 0.29
        via1 $x $latch(4)
        stack $node_x($node) $latch_p_y

        set x [expr {$sign * $latch_x(inverter)}]
        mos $inv_n $x $latch_n_y
        mos $inv_p $x $latch_p_y
        set line_flag [beside $x [expr {-$sign}]]
        foreach {name y} [list $inv_n $latch_n_y $inv_p $latch_p_y] {
            strip_bar $name $x $y $sign
            strip_bar $name $x $y [expr {-$sign}]
        }
        vwire m1 $line_flag $latch_p_y $latch_n_y 0.3
        vwire m1 [beside $x $sign] $rail_vdda $latch_p_y 0.3
        set gate_x(inv_$output) $x
        vwire m1 $x [expr {$latch_p_y + [pad_of $inv_p] - 0.115}] [expr {$latch_n_y - [pad_of $inv_n] + 0.115}] 0.29
        rect nwell [expr {$x - 0.7}] [expr {$rail_vdda + 0.3}] [expr {$x + 0.7}] [expr {$latch_p_y + 0.92}]
        stack $line_flag $latch_p_y
        vwire m3 $line_flag $level($flag_level) $latch_p_y 0.3
        via2 $line_flag $level($flag_level)

        # strobe half of the nand: the pmos shares the vdda line, the nmos is the stack's foot on vss
        # and its drain the series node. cmp comes up on metal3 from the bus under the logic.
        set inverter_x $x
        set x [expr {$sign * $latch_x(strobe)}]
        mos $strobe_n $x $latch_n_y
        mos $strobe_p $x $latch_p_y
        foreach {name y} [list $strobe_n $latch_n_y $strobe_p $latch_p_y] {
            strip_bar $name $x $y $sign
            strip_bar $name $x $y [expr {-$sign}]
        }
        vwire m1 [beside $x $sign] $latch_n_y $latch_vss 0.3
        vwire m1 $x [expr {$latch_p_y + [pad_of $strobe_p] - 0.115}] [expr {$latch_n_y - [pad_of $strobe_n] + 0.115}] 0.29
        stack $x $latch(1)
        vwire m3 $x $level(4) $latch(1) 0.3
        via3 $x $level(4)
        set strobe_drain [beside $x $sign]

        # pull-up outside the nand: its source on vdda from the rail, its gate from the flag under
        # the row, its drain up to the output's track
        set x [expr {$sign * $latch_x(pull)}]
        mos $pull $x $latch_p_y
        strip_bar $pull $x $latch_p_y [expr {-$sign}]
        strip_bar $pull $x $latch_p_y $sign
        set drain [beside $x [expr {-$sign}]]
        vwire m1 $drain $latch_p_y $latch($track_out) 0.3
        via1 $drain $latch($track_out)
        hwire m2 $inverter_x $drain $latch($track_out)
        vwire m1 [beside $x $sign] $rail_vdda $latch_p_y 0.3
        set pull_gate [expr {$latch_p_y - [pad_of $pull]}]
        via1 $x $pull_gate
        vwire m2 $line_flag $latch_p_y $pull_gate 0.26
        hwire m2 $line_flag $x $pull_gate 0.26
        vwire m1 $strobe_drain $latch_p_y $pull_gate 0.3
        via1 $strobe_drain $pull_gate
        set outer [expr {$x + $sign * 1.2}]
        rect nwell [expr {min($inverter_x, $outer)}] [expr {$rail_vdda + 0.3}] \
            [expr {max($inverter_x, $outer)}] [expr {$latch_p_y + 0.92}]
    }

    # cmp to both strobe columns on a metal4 bus under the logic
    hwire m4 [expr {-$latch_x(strobe)}] $latch_x(strobe) $level(4) 0.3
    via3 $port_x(cmp) $level(4)

    # cross-coupling and the reset gates
    foreach {net k} {outa 2 outb 3} {
        set points [list $gate_x($net) $line_out($net) $gate_x(inv_$net)]
        hwire m2 [tcl::mathfunc::min {*}$points] [tcl::mathfunc::max {*}$points] $latch($k)
        foreach x $points {
            via1 $x $latch($k)
        }
    }
    foreach k {1 4} {
        hwire m2 [expr {-$latch_x(reset)}] $latch_x(reset) $latch($k)
        via2 0 $latch($k)
    }
    vwire m3 0 $level(5) $latch(4) 0.3
    via2 0 $level(5)

    # latch rail and tap, then the bus to the trim array between vss shields, which keep the
    # reset gates' cmpb off lower
    hwire m1 [expr {-$cap_x - $cap_w / 2.0 - 1.1}] $right_edge $latch_vss 0.3
    set tap_end [expr {$latch_x(strobe) + 1.8}]
    tap_row p [expr {-$tap_end}] $tap_end $latch_vss
    set shield_high [expr {$bus_raise + 0.6}]
    set vss_drop [expr {$cap_x + $cap_w / 2.0 + 0.63}]
    foreach y [list $latch_vss $bus_lower $bus_raise $shield_high] {
        hwire m2 $node_x(raise) $right_edge $y
    }
    foreach x [list [expr {$node_x(raise) + 0.4}] $vss_drop] {
        via1 $x $latch_vss
    }
    via1 $vss_drop $shield_high
    foreach {node y} [list raise $bus_raise lower $bus_lower] {
        vwire m3 $node_x($node) $latch_p_y [expr {$bus_raise + 0.3}] 0.3
        via2 $node_x($node) $y
    }

    # input pair interdigitated between dummies in its own well, drains away from the axis
    set gate_ref [expr {$shield_high + 0.6}]
    set gate_in [expr {$gate_ref + 0.6}]
    set unit_pad [gate $unit_w p]
    set pair_y [tenth [expr {$gate_in + 0.32 + $unit_pad + 0.115}]]
    set order {}
    for {set i 0} {$i < $pair_units} {incr i} {
        lappend order {*}[expr {$i % 2 ? {B A} : {A B}}]
    }
    set order [list D {*}$order D]
    set spread [expr {min(1.2, $unit_w / 2.0 - 0.4)}]
    set drain_y(A) [expr {$pair_y + $spread}]
    set drain_y(B) [expr {$pair_y - $spread}]
    set gate_y(A) $gate_in
    set gate_y(B) $gate_ref
    set index 0
    foreach kind $order {
        set x [expr {($index - ([llength $order] - 1) / 2.0) * $pair_pitch}]
        set sign [expr {$x < 0 ? -1 : 1}]
        set name [dict get {A M4 B M5 D M4} $kind]
        mos $name $x $pair_y w $unit_w id ${name}_$index
        incr index
        if {$kind eq "D"} {
            rect m1 [expr {$x - $unit_strip - 0.115}] [expr {$pair_y - $unit_pad - 0.115}] \
                [expr {$x + $unit_strip + 0.115}] [expr {$pair_y + $unit_pad + 0.115}]
            via1 $x $pair_y
            continue
        }
        via1 [expr {$x + $sign * $unit_strip}] $drain_y($kind)
        via1 [expr {$x - $sign * $unit_strip}] $pair_y
        vwire m1 $x [expr {$pair_y - $unit_pad + 0.115}] [expr {$gate_y($kind) - 0.13}] 0.29
        via1 $x $gate_y($kind)
    }
    foreach sign {-1 1} {
        set x [expr {$sign * $tap_x}]
        set h [expr {$unit_w / 2.0}]
        rect nsd [expr {$x - 0.205}] [expr {$pair_y - $h}] [expr {$x + 0.205}] [expr {$pair_y + $h}]
        rect nsc [expr {$x - 0.085}] [expr {$pair_y - $h + 0.2}] [expr {$x + 0.085}] [expr {$pair_y + $h - 0.2}]
        rect li [expr {$x - 0.085}] [expr {$pair_y - $h + 0.12}] [expr {$x + 0.085}] [expr {$pair_y + $h - 0.12}]
        rect mcon [expr {$x - 0.085}] [expr {$pair_y - $h + 0.3}] [expr {$x + 0.085}] [expr {$pair_y + $h - 0.3}]
        rect m1 [expr {min($x + $sign * 0.145, $sign * $half_row)}] [expr {$pair_y - $h + 0.24}] \
            [expr {max($x + $sign * 0.145, $sign * $half_row)}] [expr {$pair_y + $h - 0.24}]
    }
    rect nwell [expr {-$pair_edge}] [expr {$pair_y - $unit_pad - 0.18}] $pair_edge [expr {$pair_y + $unit_pad + 0.18}]
    set inner [expr {$pair_pitch / 2.0}]
    hwire m1 [expr {-$inner + $unit_strip - 0.115}] [expr {$inner - $unit_strip + 0.115}] $pair_y 0.3
    via1 0 $pair_y
    set drain_reach [expr {max($node_x(lower), $half_row - $pair_pitch + $unit_strip + 0.13)}]
    foreach y [list $drain_y(A) $drain_y(B)] {
        hwire m2 [expr {-$drain_reach}] $drain_reach $y
    }
    hwire m2 [expr {-$half_row}] $half_row $pair_y
    set reach [expr {max($half_row - $pair_pitch, $gate_feed + 0.2)}]
    foreach y [list $gate_in $gate_ref] {
        hwire m2 [expr {-$reach}] $reach $y
    }
    foreach {sign y} [list -1 $gate_in 1 $gate_ref] {
        via2 [expr {$sign * $gate_feed}] $y
        via3 [expr {$sign * $gate_feed}] $y
    }

    # integrating capacitors beside the pair
    set top_y [expr {$drain_y(A) + 0.7}]
    foreach {name sign node} {C1 -1 raise C2 1 lower} {
        set x [expr {$sign * $cap_x}]
        device cap_mim_m3_1 $name [expr {$x + $sign * 0.73}] $pair_y w $cap_w l $cap_l \
            {*}[expr {$sign < 0 ? {orient h} : {}}]
        rect m4 [expr {min($x - $sign * ($cap_w / 2.0 - 0.5), $node_x($node) + $sign * 0.25)}] [expr {$top_y - 0.25}] \
            [expr {max($x - $sign * ($cap_w / 2.0 - 0.5), $node_x($node) + $sign * 0.25)}] [expr {$top_y + 0.25}]
        via3 $node_x($node) $top_y
        vwire m3 $node_x($node) $bus_raise $top_y 0.3
        set y $drain_y([dict get {raise A lower B} $node])
        via2 $node_x($node) $y
        if {$top_y - $y < 1.0} {
            rect m3 [expr {$node_x($node) - 0.25}] $y [expr {$node_x($node) + 0.25}] $top_y
        }
        set plate [expr {$sign * $vss_drop}]
        foreach dy {-2.8 0 2.8} {
            stack $plate [expr {$pair_y + $dy}]
        }
        vwire m1 $plate $latch_vss [expr {$pair_y + 2.8}] 0.3
    }

    # tail switch, then the tail source: turned units around M1, their gates joined in columns,
    # dummies at the ends of the middle rows
    set switch_y [tenth [expr {$pair_y + $unit_pad + 0.18 + 1.27 + [gate [device_w M3] p] + 0.165}]]
    mos M3 0 $switch_y
    set low_pad [expr {$switch_y - [pad_of M3]}]
    stack 0 $low_pad
    vwire m3 0 $latch(4) $low_pad 0.3
    set bend [expr {$pair_y + $unit_pad + 0.5}]
    vwire m1 0 $pair_y $bend 0.23
    hwire m1 0 0.715 $bend 0.23
    vwire m1 0.6 $bend $switch_y 0.23
    strip_bar M3 0 $switch_y 1 0.715
    strip_bar M3 0 $switch_y -1 0.75
    via1 -0.6 $switch_y
    set collector [expr {$switch_y + [pad_of M3] + 0.6}]
    vwire m2 -0.6 $switch_y $collector 0.26

    set unit_l [device_l M2]
    set unit_w [device_w M2]
    set spare [expr {$tail_rows * $columns - $tail_units - 1}]
    if {$spare % 2 || $spare > 2 * $tail_rows} {
        error "comparator: $tail_units tail units do not fill $tail_rows rows with dummies at the row ends only"
    }
    set middle [expr {$tail_rows / 2}]
    for {set r 0} {$r < $tail_rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set site($r,$c) M2
        }
    }
    set site($middle,[expr {$columns / 2}]) M1
    for {set i 0} {$i < $spare / 2} {incr i} {
        set r [expr {$middle + ($i % 2 ? -($i + 1) / 2 : $i / 2)}]
        set site($r,0) dummy
        set site($r,[expr {$columns - 1}]) dummy
    }
    set row_pitch [expr {$unit_l + 0.9}]
    set strip [expr {$unit_l / 2.0 + 0.145}]
    set band_in [expr {$unit_w / 2.0 + 0.205}]
    set row0 [tenth [expr {$switch_y + [pad_of M3] + 0.175 + 0.14 + $strip + 0.13}]]
    set row_top [expr {$row0 + $row_pitch * ($tail_rows - 1)}]
    set ib_y [expr {$row_top + $strip + 0.13 + 0.3}]
    set vdda_y [expr {$ib_y + 0.5}]
    for {set c 0} {$c < $columns} {incr c} {
        set column_x($c) [expr {($c - ($columns - 1) / 2.0) * $column_pitch}]
    }
    for {set r 0} {$r < $tail_rows} {incr r} {
        set y [expr {$row0 + $row_pitch * $r}]
        for {set c 0} {$c < $columns} {incr c} {
            set xc $column_x($c)
            mos [string map {dummy M2} $site($r,$c)] $xc $y orient 90 id T${r}_$c
            via1 $xc [expr {$y + $strip}]
            switch -- $site($r,$c) {
                M2 { via1 $xc [expr {$y - $strip}] }
                M1 { hwire m1 [expr {$xc + $unit_w / 2.0 - 0.1}] [expr {$xc + $band_in + 0.1}] [expr {$y - $strip}] 0.23 }
                dummy {
                    rect m1 [expr {$xc - $band_in - 0.23}] [expr {$y - $strip - 0.115}] \
                        [expr {$xc + $band_in + 0.23}] [expr {$y + $strip + 0.115}]
                }
            }
        }
    }

    # gate columns between the units, narrowed beside a dummy
    for {set c 0} {$c < $columns - 1} {incr c} {
        for {set r 0} {$r < $tail_rows} {incr r} {
            set y [expr {$row0 + $row_pitch * $r}]
            set y1 [expr {$r == 0 ? $y - $unit_l / 2.0 + 0.02 : $y - $row_pitch / 2.0}]
            set y2 [expr {$r == $tail_rows - 1 ? $ib_y : $y + $row_pitch / 2.0}]
            set x1 [expr {$column_x($c) + $band_in}]
            set x2 [expr {$column_x([expr {$c + 1}]) - $band_in}]
            if {$site($r,$c) eq "dummy"} { set x1 [expr {$x2 - 0.23}] }
            if {$site($r,[expr {$c + 1}]) eq "dummy"} { set x2 [expr {$x1 + 0.23}] }
            rect m1 $x1 $y1 $x2 $y2
        }
    }

    # vdda and tail along the rows
    set last $column_x([expr {$columns - 1}])
    set tail_x [expr {$last + 1.1}]
    for {set r 0} {$r < $tail_rows} {incr r} {
        set y [expr {$row0 + $row_pitch * $r}]
        hwire m2 $spine_vdda $last [expr {$y + $strip}]
        hwire m2 $column_x(0) $tail_x [expr {$y - $strip}]
    }
    vwire m2 $tail_x $collector [expr {$row_top - $strip}]
    hwire m2 -0.73 $tail_x $collector 0.3
    hwire m1 [expr {$port_x(ib) - 0.2}] [expr {$column_x([expr {$columns - 2}]) + $column_pitch - $band_in}] $ib_y 0.3
    stack $port_x(ib) $ib_y
    vwire m3 $port_x(ib) 0 $ib_y 0.3
    hwire m1 [expr {$spine_vdda - 0.3}] $right_edge $vdda_y 0.3
    tap_row n [expr {$column_x(0) - 1.0}] [expr {$column_x([expr {$columns - 1}]) + 1.0}] $vdda_y
    rect nwell [expr {-$tail_edge}] [expr {$switch_y - 1.0}] $tail_edge [expr {$vdda_y + 0.4}]

    # gate capacitors above the tail source, bottom plates joined on the axis and taken to the vss
    # spine; the resistors' upper ends meet the top plates and the lower ends the input switches
    # a resistor's end contacts are l/2 + 0.9975 from its centre
    set res_pad [expr {$gate_res_l / 2.0 + 0.9975}]
    set plate_half [expr {$gate_cap_l / 2.0 - 0.195}]
    set gate_cap_y [expr {$vdda_y + 1.2 + $gate_cap_l / 2.0}]
    set res_low [expr {max(2.0, $gate_cap_y - $plate_half + 0.4 - 2 * $res_pad)}]
    set gate_cap_y [expr {max($gate_cap_y, $res_low + 2 * $res_pad - $plate_half + 0.4)}]
    set res_high [expr {$res_low + 2 * $res_pad}]
    set gate_top [expr {$gate_cap_y + $gate_cap_l / 2.0 + 0.2}]
    foreach {sign cap res line} [list -1 C3 R1 in 1 C4 R2 ref] {
        set gate_line [dict get [list in $gate_in ref $gate_ref] $line]
        set x [expr {$sign * $gate_cap_x}]
        device cap_mim_m3_1 $cap [expr {$x - $sign * 0.73}] $gate_cap_y w $gate_cap_w l $gate_cap_l \
            {*}[expr {$sign > 0 ? {orient h} : {}}]
        set xr [expr {$sign * $res_x}]
        device res_high_po_0p35 $res $xr [expr {$res_low + $res_pad}] w $gate_res_w l $gate_res_l nx 1 m 1 guard 0
        foreach y [list $res_low $res_high] {
            stack $xr $y
            via3 $xr $y
        }
        hwire m4 $xr [expr {$x + $sign * ($gate_cap_w / 2.0 - 0.7)}] $res_high 0.3
        vwire m4 [expr {$sign * $gate_feed}] $gate_line [expr {$gate_cap_y - $plate_half + 0.5}] 0.3

        set x [beside $at(tg_$line) $sign]
        stack $x $pmos_y
        via3 $x $pmos_y
        hwire m4 $x [expr {$xr + $sign * 0.15}] $pmos_y 0.3
        vwire m4 $xr $pmos_y $res_low 0.3
    }
    set joint [expr {$gate_gap - 1.66}]
    rect m3 [expr {-$joint - 0.1}] [expr {$gate_cap_y - $gate_cap_l / 2.0 - 0.2}] [expr {$joint + 0.1}] $gate_top
    hwire m3 [expr {$gate_cap_x + $gate_cap_w / 2.0}] [expr {$spine_vss + 0.15}] $gate_cap_y 0.5
    vwire m3 $spine_vss $latch_vss $gate_cap_y 0.3
    via2 $spine_vss $latch_vss

    # vss down the right edge, vdda up the left
    vwire m2 $spine_vss $rail_vss $latch_vss 0.3
    via1 $spine_vss $rail_vss
    via1 $spine_vss $latch_vss
    vwire m2 $spine_vdda $rail_vdda $vdda_y 0.3
    via1 $spine_vdda $rail_vdda
    via1 $spine_vdda $vdda_y

    # ports, and where the core meets them
    foreach net {in ref cmp cal gain ib} {
        pin $net m3 $port_x($net) 0.2
    }
    set comparator_exit [dict create raise $bus_raise lower $bus_lower left [expr {$res_x + 0.9}] right $right_edge \
        vdda $vdda_y vss $rail_vss {*}[array get port_x]]
    pin raise m2 [expr {$right_edge - 0.2}] $bus_raise
    pin lower m2 [expr {$right_edge - 0.2}] $bus_lower
    pin vdda m1 [expr {$right_edge - 0.3}] $vdda_y
    pin vss m1 [expr {$right_edge - 0.3}] $rail_vss

    check comparator
    write_gds comparator
}

# core: the pixel inside an n-well ring on vddpix and a substrate ring, the comparator's place,
# and the trim array; every port is brought to the bottom edge or labelled on the cell below
proc draw_core {} {
    global out lane trim_top comparator_exit
    cellname create core
    load core

    # the comparator clear of the pixel's row lines, the trim array clear of the comparator
    set pixel_x 6.0
    set pixel_y 6.0
    set comparator_x [expr {ceil((32.2 + [dict get $comparator_exit left]) * 2) / 2.0}]
    set trim_x [expr {max(75.0, ceil($comparator_x + [dict get $comparator_exit right] + 8.2))}]
    set trim_y 3.0
    getcell pixel child 0 0 parent ${pixel_x}um ${pixel_y}um
    identify xpixel
    getcell trim_dac child 0 0 parent ${trim_x}um ${trim_y}um
    identify xtrim
    set comparator_y [expr {$trim_y + $lane(raise) - [dict get $comparator_exit raise]}]
    if {abs($trim_y + $lane(lower) - $comparator_y - [dict get $comparator_exit lower]) > 0.001} {
        error "the comparator's lower does not meet the trim array's lane"
    }
    getcell comparator child 0 0 parent ${comparator_x}um ${comparator_y}um
    identify xcomparator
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
    foreach {name y x} {ovf 1.2 28.0 rst 2.1 28.8 sel 4.5 29.6} {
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

    # the comparator's ports down to the bottom edge; raise and lower straight on into the trim
    # array's lanes, both from the same point inside the comparator
    foreach {name port} {cin in vthr ref cmp cmp cal cal ib_cmp ib gain gain} {
        set x [expr {$comparator_x + [dict get $comparator_exit $port]}]
        rect m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$comparator_y + 0.4}]
        pin $name m3 $x 0.2
    }
    set right [expr {$comparator_x + [dict get $comparator_exit right]}]
    foreach net {raise lower} {
        hwire m2 [expr {$right - 0.4}] [expr {$trim_x + 0.4}] [expr {$trim_y + $lane($net)}]
    }
    hwire m1 [expr {$right - 0.4}] [expr {$trim_x + 0.8}] [expr {$comparator_y + [dict get $comparator_exit vdda]}] 0.3
    foreach x {-12.0 14.0} {
        vwire m1 [expr {$comparator_x + $x}] $ring_bottom [expr {$comparator_y + [dict get $comparator_exit vss]}] 0.3
    }

    check core
    write_gds core
}

if {[catch {
    draw_pixel
    draw_trim_dac
    draw_comparator
    draw_core
} problem]} {
    puts stderr "layout/core.tcl: $::errorInfo"
    exit 1
}
exit 0
