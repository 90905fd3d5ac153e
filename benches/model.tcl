source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] full_well.tcl]
source [file join [file dirname [info script]] reset_sample.tcl]

namespace eval model {
    variable benches [file dirname [file normalize [info script]]]
    variable root [file dirname $benches]
    variable full_scale 0.5
    # exposures of the row cycle: from az opening to hh opening, and from rst falling to hl opening
    variable high_exposure 4.8e-6
    variable low_exposure 6.2e-6
    variable low_sample 0.5e-6
    # the ramp row's fall, from the stage's reset to the end of the low-gain sample
    variable ramp_time 0.7e-6
    # C_O over C_F by design; the rest of the lift is part of the low-gain offset
    variable offset_ratio 0.375
    # gate level of the column clamp in the row cycle
    variable clamp_level 1.16
    variable electron 1.602176634e-19
    variable boltzmann 1.380649e-23
}

proc model::positive {name value} {
    if {!($value > 0)} {
        error "$name came out as $value, not a positive number"
    }
    return $value
}

proc model::within {name value low high} {
    if {!($value >= $low && $value <= $high)} {
        error "$name came out as $value, outside $low to $high"
    }
    return $value
}

# the model's parameters from the block runs, the comparator's threshold and the full wells
proc model::parameters {blocks threshold wells} {
    variable offset_ratio
    variable clamp_level
    variable low_sample
    variable ramp_time
    set names {
        vrefs_level vthr_level column_reset pd_reset pd_dark_end pd_dark_fall pd_dark_start pd_dark_before
        ofd_dark_before pd_dark_shared charge_high pd_high_end column_dark_end column_high_end charge_low
        pd_low_shared pd_dark_low readout_reset track_high_dark held_high_dark readout_high_static
        held_high_static readout_high_ramp held_high_ramp readout_high_fall held_low_dark out_low_dark
        readout_low_static held_low_static held_low_first pd_low_before readout_ramp_start readout_ramp_end
        held_low_ramp held_low_top out_top
    }
    foreach name $names value [measure::require $blocks {*}$names] {
        set $name $value
    }

    # pixel
    set pd_fall [model::positive "the high-gain row's fall of pd" [expr {$pd_dark_end - $pd_high_end}]]
    set c_pd [model::positive C_PD [expr {$charge_high / $pd_fall}]]
    set a_sf [model::within "the follower gain" [expr {($column_dark_end - $column_high_end) / $pd_fall}] 0.5 1.0]
    set c_shared [expr {$charge_low / [model::positive "the low-gain row's fall of pd" [expr {$pd_dark_low - $pd_low_shared}]]}]
    set c_of [model::positive C_OF [expr {$c_shared - $c_pd}]]
    set shared [expr {($c_pd * $pd_dark_before + $c_of * $ofd_dark_before) / $c_shared}]

    # stage
    set g_high [model::within G_HIGH [expr {($held_high_static - $held_high_dark) / ($readout_reset - $readout_high_static)}] 0.8 1.2]
    set lag_high [expr {$held_high_dark + $g_high * ($readout_reset - $readout_high_ramp) - $held_high_ramp}]
    set tau_high [model::positive TAU_HIGH [expr {$lag_high / ($g_high * [model::positive "the high ramp" $readout_high_fall])}]]
    set g_low [model::within G_LOW [expr {($held_low_static - $held_low_dark) / ($readout_reset - $readout_low_static)}] 0.8 1.2]
    # C_HL starts each low-gain sample from the previous row's level, and the step from the dark row to
    # the first lit row decays over the sample towards the level of the second
    set left [expr {($held_low_static - $held_low_first) / ($held_low_static - $held_low_dark)}]
    if {!($left > -0.05 && $left < 1.0)} {
        error "the low-gain sample left [expr {$left * 100}] % of its step, not a part between 0 and 100 %"
    }
    # a step settled to within 0.2%, the resolution of the two rows, gives the longest time constant
    # that settles it so far
    set tau_low [expr {-$low_sample / log(max($left, 0.002))}]
    # photocharge collected after the stage's reset reaches the low-gain reading through C_S as well as C_L;
    # the ramp row gives their sum, less the lag of a ramp over the sample
    set ramp [model::positive "the ramp row's fall" [expr {$readout_ramp_start - $readout_ramp_end}]]
    set g_sum [expr {($held_low_ramp - $held_low_static) / ($ramp * (1.0 - $tau_low / $ramp_time))}]
    set g_drift [model::within G_DRIFT [expr {$g_sum - $g_low}] 0.0 1.5]
    set lift [expr {$offset_ratio * $vthr_level}]

    return [dict create \
        C_PD $c_pd \
        C_OF $c_of \
        V_BARRIER $pd_low_before \
        V_RESET $pd_reset \
        V_RST_STEP [expr {$pd_reset - $pd_dark_start}] \
        V_OF_RESET $ofd_dark_before \
        V_OVF_STEP [expr {$pd_dark_shared - $shared}] \
        I_DARK [expr {$c_pd * $pd_dark_fall}] \
        A_SF $a_sf \
        V_COL_RESET $column_reset \
        V_CLAMP $clamp_level \
        V_REFS $vrefs_level \
        V_THR $vthr_level \
        C_O_RATIO $offset_ratio \
        G_HIGH $g_high \
        G_LOW $g_low \
        G_DRIFT $g_drift \
        V_OFFSET_HIGH [expr {$track_high_dark - $vrefs_level}] \
        V_HOLD_STEP_HIGH [expr {$held_high_dark - $track_high_dark}] \
        V_OFFSET_LOW [expr {$held_low_dark - $vrefs_level - $lift}] \
        TAU_HIGH $tau_high \
        TAU_LOW $tau_low \
        V_STAGE_TOP $held_low_top \
        V_CMP_OFFSET [expr {$threshold - $vthr_level}] \
        V_BUFFER_OFFSET [expr {$out_low_dark - $held_low_dark}] \
        V_BUFFER_TOP $out_top]
}

# the comparator's threshold from the log of model_threshold.sp
proc model::threshold {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^result (\w+) (\S+)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    lassign [measure::require $result threshold slope undecided outside] threshold slope undecided outside
    if {$undecided > 0 || $outside > 0} {
        error "the bisection left $undecided trials undecided and $outside ends on its bounds"
    }
    model::within "the stage's slope against the column" $slope -1.2 -0.8
    return $threshold
}

proc model::write_parameters {path parameters} {
    set handle [open $path w]
    dict for {name value} $parameters {
        puts $handle [format "localparam real %s = %.9g;" $name $value]
    }
    close $handle
}

# the points that model_tb.sv printed: a list of {current out gain}, in the order of the currents given
proc model::points {text currents} {
    set points {}
    set count ""
    foreach line [split $text \n] {
        if {[regexp {^point } $line]} {
            if {![regexp {^point (\d+) (\S+) (\S+) ([01])\s*$} $line -> index current out gain]
                || ![string is double -strict $current] || ![string is double -strict $out]
                || [string match -nocase *nan* $out] || [string match -nocase *inf* $out]} {
                error "the model printed '$line'"
            }
            if {$index != [llength $points] + 1} {
                error "the model printed point $index after [llength $points] points"
            }
            set expected [lindex $currents $index-1]
            if {abs($current - $expected) > 1e-5 * abs($expected)} {
                error "the model ran point $index at $current A instead of $expected A"
            }
            lappend points [list $expected $out $gain]
        } elseif {[regexp {^points (\d+)\s*$} $line -> count]} {
            break
        }
    }
    if {$count eq "" || $count != [llength $currents] || [llength $points] != [llength $currents]} {
        error "the model ran [llength $points] of [llength $currents] points"
    }
    return $points
}

# compile the model with its parameters and run it over the photocurrents
proc model::run_model {folder name parameters currents} {
    variable root
    variable benches
    file mkdir $folder
    model::write_parameters [file join $folder model_parameters.svh] $parameters
    set list [file join $folder $name.txt]
    set handle [open $list w]
    foreach current $currents {
        puts $handle [format %.9g $current]
    }
    close $handle
    set binary [file join $folder $name.vvp]
    set sources [concat [glob [file join $root model *.sv]] [list [file join $benches model_tb.sv]]]
    if {[catch {exec iverilog -g2012 -s model_tb -I $folder -o $binary {*}$sources 2>@1} message]} {
        error "iverilog: $message"
    }
    if {[catch {exec vvp -n $binary +currents=$list} text]} {
        error "vvp: $text"
    }
    set handle [open [file join $folder $name.log] w]
    puts -nonewline $handle $text
    close $handle
    return [model::points $text $currents]
}

# the photocurrent at which gain turns 1 over a rising ladder, halfway between the two rows either side
proc model::switch_current {points} {
    set below ""
    set above ""
    foreach point $points {
        lassign $point current out gain
        if {$below ne "" && $current <= [lindex $below 0]} {
            error "the ladder does not rise at $current A"
        }
        if {$gain} {
            if {$above eq ""} {
                set above $point
            }
        } elseif {$above ne ""} {
            error "gain turned 1 at [lindex $above 0] A and back to 0 at $current A"
        } else {
            set below $point
        }
    }
    if {$below eq "" || $above eq ""} {
        error "gain does not turn 1 within the ladder"
    }
    return [expr {([lindex $below 0] + [lindex $above 0]) / 2.0}]
}

# dark, three rows of high gain and one just above the switch-over, five of low gain up to 1.5 times
# the low-gain well, and ten times the low-gain well
proc model::sweep_currents {switch well_low} {
    variable low_exposure
    set saturation [expr {$well_low / $low_exposure}]
    set currents [list 0.0]
    foreach share {0.3 0.6 0.85 1.15} {
        lappend currents [expr {$share * $switch}]
    }
    foreach share {0.15 0.35 0.6 1.0 1.5 10.0} {
        lappend currents [expr {$share * $saturation}]
    }
    foreach low [lrange $currents 0 end-1] high [lrange $currents 1 end] {
        if {$high <= $low} {
            error "the sweep does not rise from [expr {$low * 1e9}] nA to [expr {$high * 1e9}] nA"
        }
    }
    return $currents
}

# the transistor column's readings from the sweep deck's values, in the order of the currents
proc model::transistor_points {values currents threshold} {
    set points {}
    set index 0
    foreach current $currents {
        incr index
        lassign [measure::require $values out_$index gain_$index] out gain
        lappend points [list $current $out [expr {$gain > $threshold}]]
    }
    return $points
}

# largest |model - transistors| over points paired by their photocurrent, and the gain flags that differ
proc model::compare {model transistors} {
    variable full_scale
    if {[llength $model] != [llength $transistors] || [llength $model] == 0} {
        error "[llength $model] model points against [llength $transistors] transistor points"
    }
    set worst -1.0
    set worst_current ""
    set mismatches 0
    foreach point $transistors {
        lassign $point current out gain
        set match ""
        foreach candidate $model {
            if {abs([lindex $candidate 0] - $current) <= 1e-6 * max(abs($current), 1e-18)} {
                set match $candidate
                break
            }
        }
        if {$match eq ""} {
            error "the model has no point at $current A"
        }
        set difference [expr {abs([lindex $match 1] - $out)}]
        if {$difference > $worst} {
            set worst $difference
            set worst_current $current
        }
        if {[lindex $match 2] != $gain} {
            incr mismatches
        }
    }
    return [dict create error_mv [expr {$worst * 1e3}] error_pct [expr {$worst / $full_scale * 100.0}] \
        worst_na [expr {$worst_current * 1e9}] gain_mismatches $mismatches]
}

# low-gain well over the noise floor: read noise and the part of the photodiode's reset kTC that the
# reference after RST leaves (rejection, the reading's move over a step on the photodiode) in power, both
# in electrons through the high-gain conversion gain
proc model::dynamic_range {well_low read_noise c_pd conversion temperature rejection} {
    variable electron
    variable boltzmann
    model::positive "the low-gain well" $well_low
    model::positive "the read noise" $read_noise
    model::positive C_PD $c_pd
    model::positive "the conversion gain" $conversion
    if {![string is double -strict $rejection] || abs($rejection) > 1.5} {
        error "the reset rejection came out as $rejection"
    }
    set read_e [expr {$read_noise / $conversion / $electron}]
    set reset_e [expr {sqrt($boltzmann * ($temperature + 273.15) * $c_pd) / $electron}]
    set left_e [expr {abs($rejection) * $reset_e}]
    set floor_e [expr {hypot($read_e, $left_e)}]
    set well_e [expr {$well_low / $electron}]
    return [dict create read_noise_e $read_e reset_ktc_e $reset_e reset_left_e $left_e noise_floor_e $floor_e \
        well_low_e $well_e dynamic_range_db [expr {20.0 * log10($well_e / $floor_e)}]]
}

# reset_sample.sp at this corner up to the row with the charge step: the high-gain reading's move over
# the step on the photodiode
proc model::reset_rejection {folder} {
    variable benches
    set template [file join $benches reset_sample.sp]
    set handle [open $template]
    set text [read $handle]
    close $handle
    set start [string first "* black sun:" $text]
    set end [string first ".endc" $text $start]
    if {$start < 0 || $end < 0} {
        error "$template has no black-sun block before .endc"
    }
    set deck [measure::corner_deck $template $folder spice/column.sp \
        [list "tran 1n 70u 0 5n" "tran 1n 30u 0 5n" [string range $text $start [expr {$end - 1}]] ""]]
    return [dict get [reset_sample::rejection [measure::log_values_text [measure::ngspice $deck]]] step_rejection]
}

# read_noise.sp at this corner, with the pixel, comparator and trim array from their schematics, and
# read_noise.tcl on what it wrote
proc model::read_noise {folder} {
    global env
    variable root
    variable benches
    set replace {}
    foreach cell {comparator trim_dac} {
        lappend replace ".include ../build/netlist/$cell.spice" ".include [file join $root build netlist $cell.spice]"
    }
    set deck [measure::corner_deck [file join $benches read_noise.sp] $folder build/netlist/pixel.spice $replace]
    measure::ngspice $deck
    set saved $env(SIGNOFF_DIR)
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $benches read_noise.tcl] 2>@1} text]
    set env(SIGNOFF_DIR) $saved
    if {$status} {
        error "read_noise.tcl: $text"
    }
    return [lindex [measure::require [measure::log_values_text $text] hg_uv] 0]
}

proc model::run {folder threshold temperature} {
    variable benches
    variable high_exposure
    variable electron
    set figures {}

    # both wells at this corner
    set deck [measure::corner_deck [file join $benches full_well.sp] [file join $folder wells] spice/column.sp {}]
    measure::ngspice $deck
    file rename -force [file rootname $deck].log [file join $folder wells run.log]
    set wells [full_well::wells [file join $folder wells] $threshold]
    set well_high [expr {[dict get $wells high_fc] * 1e-15}]
    set well_low [expr {[dict get $wells low_fc] * 1e-15}]
    lappend figures well_high_fc [dict get $wells high_fc] well_low_fc [dict get $wells low_fc]

    # pixel, stage and buffer
    set line ".param well_high = 5.91f well_low = 114.2f"
    set measured [format ".param well_high = %.6gf well_low = %.6gf" [dict get $wells high_fc] [dict get $wells low_fc]]
    set deck [measure::corner_deck [file join $benches model_blocks.sp] [file join $folder blocks] spice/stage.sp \
        [list $line $measured]]
    set blocks [measure::log_values_text [measure::ngspice $deck]]

    # comparator on its neighbours
    set deck [measure::corner_deck [file join $benches model_threshold.sp] [file join $folder threshold] spice/stage.sp \
        [list ".include decision.neighbours.sp" ".include [file join $benches decision.neighbours.sp]"]]
    set comparator [model::threshold [measure::ngspice $deck]]

    set parameters [model::parameters $blocks $comparator $wells]
    dict for {name value} $parameters {
        lappend figures [string tolower $name] $value
    }

    # the model's switch-over on a fine ladder, then the sweep
    set ladder {}
    for {set step 0} {$step <= 140} {incr step} {
        lappend ladder [expr {(0.1 + 0.01 * $step) * $well_high / $high_exposure}]
    }
    set switch [model::switch_current [model::run_model [file join $folder model] ladder $parameters $ladder]]
    set currents [model::sweep_currents $switch $well_low]
    set model_points [model::run_model [file join $folder model] sweep $parameters $currents]
    lappend figures switch_na [expr {$switch * 1e9}]

    # the transistor column over the same photocurrents
    set line ".param i_1 = 0 i_2 = 0.17n i_3 = 0.35n i_4 = 0.49n i_5 = 0.66n i_6 = 3.1n i_7 = 7.3n i_8 = 12.5n i_9 = 20.8n i_10 = 31.1n i_11 = 208n"
    set values ".param"
    set index 0
    foreach current $currents {
        append values [format " i_%d = %.9g" [incr index] $current]
    }
    set deck [measure::corner_deck [file join $benches model_sweep.sp] [file join $folder sweep] spice/column.sp [list $line $values]]
    set transistor_points [model::transistor_points [measure::log_values_text [measure::ngspice $deck]] $currents $threshold]

    set handle [open [file join $folder sweep.txt] w]
    puts $handle "# current_na transistors_v model_v difference_mv transistor_gain model_gain"
    foreach transistor $transistor_points model $model_points {
        puts $handle [format "%.6g %.6f %.6f %+.3f %d %d" [expr {[lindex $transistor 0] * 1e9}] [lindex $transistor 1] \
            [lindex $model 1] [expr {([lindex $model 1] - [lindex $transistor 1]) * 1e3}] [lindex $transistor 2] [lindex $model 2]]
    }
    close $handle
    set comparison [model::compare $model_points $transistor_points]
    foreach name {error_mv error_pct worst_na gain_mismatches} {
        lappend figures $name [dict get $comparison $name]
    }

    # dynamic range at this corner
    set read_noise [expr {[model::read_noise [file join $folder noise]] * 1e-6}]
    set c_pd [dict get $parameters C_PD]
    set conversion [expr {[dict get $parameters G_HIGH] * [dict get $parameters A_SF] / $c_pd}]
    lappend figures read_noise_uv [expr {$read_noise * 1e6}] conversion_uv_per_e [expr {$conversion * $electron * 1e6}]
    set rejection [model::reset_rejection [file join $folder reset]]
    lappend figures reset_rejection $rejection
    set range [model::dynamic_range $well_low $read_noise $c_pd $conversion $temperature $rejection]
    foreach name {read_noise_e reset_ktc_e reset_left_e noise_floor_e well_low_e dynamic_range_db} {
        lappend figures $name [dict get $range $name]
    }
    return $figures
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    set started [clock seconds]
    if {[catch {model::run $env(SIGNOFF_DIR) [expr {$env(SIGNOFF_VDD) / 2.0}] $env(SIGNOFF_TEMP)} figures]} {
        puts stderr "model: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
    puts "bench_s = [expr {[clock seconds] - $started}]"
}
