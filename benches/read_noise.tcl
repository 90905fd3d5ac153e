source [file join [file dirname [info script]] measure.tcl]

set folder $env(SIGNOFF_DIR)
set boltzmann_t [expr {1.380649e-23 * ($env(SIGNOFF_TEMP) + 273.15)}]

# design values of the stage
set sampling 0.62e-12
set feedback 0.62e-12
set offset 0.232e-12
set column_line 1e-12

# on-resistance of the pixel switches, and of the bias block's pull-downs that sit fully on once the
# supplies are up (the detectors' and the delay's outputs, the start-up and reference senses and
# the level shifter). Each drives only gates, so none reaches the column but through gate
# capacitance, and the column line's kT/C bounds them from above.
set on_resistance {}
dict for {name value} [measure::noise_devices [file join $folder switches.txt] {\[gds\]}] {
    dict set on_resistance $name [expr {1.0 / $value}]
}

# resistors and diodes of a summary, which measure::noise_devices leaves out
proc passive_devices {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^onoise_total_[rd]\.(\S+)\s*=\s*(\S+)\s*$} $line -> device value]
            && ![regexp {_(1overf|thermal|id|rs)$} $device]} {
            dict set found $device $value
        }
    }
    return $found
}

proc contribution {file groups excluded} {
    global folder on_resistance boltzmann_t column_line
    set path [file join $folder $file]
    set power 0.0
    dict for {device rms} [dict merge [measure::noise_devices $path {}] [passive_devices $path]] {
        if {![measure::in_groups $device $groups] || [measure::in_groups $device $excluded]} {
            continue
        }
        if {![string is double -strict $rms] || [string match -nocase *nan* $rms] || $rms < 0} {
            set switch [join [lrange [split $device .] 0 end-1] .]
            if {![string match *nfet_g5v0d10v5 $device] || ![dict exists $on_resistance $switch]} {
                error "$file: $device has noise '$rms'"
            }
            # the kit's negative or nan thermal noise of a fully-on switch: 4kT R over the noise bandwidth of the
            # column line
            set resistance [dict get $on_resistance $switch]
            set rms [expr {sqrt(4 * $boltzmann_t * $resistance / (4 * $resistance * $column_line))}]
            puts "note: $device computed from its on-resistance of $resistance ohm"
        }
        set power [expr {$power + $rms * $rms}]
    }
    return [expr {sqrt($power)}]
}

# pixel and column, sampled at the reference and at the signal
set column [contribution noise_column.txt {xpixel xsource xbias} {xpixel.xm1 xbias.xm13 xbias.xm14}]
# auto-zero: the summing node's noise frozen on C_S and C_O, read through C_F
set autozero [contribution noise_autozero.txt {xota xsampler xbias.xm13} {}]
# high-gain hold, with the bias output that feeds the OTA
set hold [contribution noise_hold.txt {xota xsampler xbias.xm13} {}]
# buffer with the whole bias except the OTA's output, because the shared bias core reaches out through
# ib_buf. Its small share through the column line is then counted twice.
set buffer [contribution noise_buffer.txt {xbuffer xbias} {xbias.xm13}]

set column_out [expr {sqrt(2.0) * $sampling / $feedback * $column}]
set autozero_out [expr {($sampling + $offset) / $feedback * $autozero}]
puts "column_uv = [expr {$column_out * 1e6}]"
puts "autozero_uv = [expr {$autozero_out * 1e6}]"
puts "hold_uv = [expr {$hold * 1e6}]"
puts "buffer_uv = [expr {$buffer * 1e6}]"
puts "hg_uv = [expr {sqrt($column_out ** 2 + $autozero_out ** 2 + $hold ** 2 + $buffer ** 2) * 1e6}]"
