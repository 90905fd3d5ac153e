# benches/model.tcl: parameters from written block logs, the model's output, sweeps and their comparison
source [file join $root benches model.tcl]

proc model_folder {name} {
    global root
    set folder [file join $root build tests model $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}
proc model_blocks {{changes {}}} {
    global cases
    set values [measure::log_values [file join $cases model blocks.log]]
    foreach {name value} $changes {
        dict set values $name $value
    }
    return $values
}
set model_wells [dict create high_fc 6.0 low_fc 116.0]

# parameters of a written block run with round figures
case model_parameters_known {
    set parameters [model::parameters [model_blocks] 0.652 $model_wells]
    expr {[near [dict get $parameters C_PD] 10e-15 1e-20] && [near [dict get $parameters C_OF] 390e-15 1e-19]
          && [near [dict get $parameters A_SF] 0.85 1e-9] && [near [dict get $parameters I_DARK] 1e-12 1e-18]
          && [near [dict get $parameters V_RST_STEP] 0.0995 1e-9] && [near [dict get $parameters V_OVF_STEP] 0.0022525 1e-9]
          && [near [dict get $parameters G_HIGH] 0.99 1e-9] && [near [dict get $parameters TAU_HIGH] 100e-9 1e-12]
          && [near [dict get $parameters G_LOW] 1.0 1e-9] && [near [dict get $parameters TAU_LOW] 100e-9 1e-12]
          && [near [dict get $parameters V_OFFSET_HIGH] 0.001 1e-9] && [near [dict get $parameters V_HOLD_STEP_HIGH] 0.001 1e-9]
          && [near [dict get $parameters V_OFFSET_LOW] -0.002 1e-9] && [near [dict get $parameters V_CMP_OFFSET] 0.002 1e-9]
          && [near [dict get $parameters V_BUFFER_OFFSET] 0.0003 1e-9] && [near [dict get $parameters V_BARRIER] 0.83 1e-9] && [near [dict get $parameters G_DRIFT] 0.9 1e-6]}
}
case model_parameters_swapped_rows_fail {
    raises {model::parameters [model_blocks {pd_dark_end 1.2 pd_high_end 1.4}] 0.652 $model_wells}
}
case model_parameters_missing_fails {
    set values [model_blocks]
    dict unset values held_low_first
    raises {model::parameters $values 0.652 $model_wells}
}
# a first lit row held beyond the second, or short of the dark row, gives no time constant
case model_parameters_step_overshoot_fails {
    raises {model::parameters [model_blocks {held_low_first 0.855}] 0.652 $model_wells}
}
case model_parameters_step_settled {
    set parameters [model::parameters [model_blocks {held_low_first 0.84175}] 0.652 $model_wells]
    near [dict get $parameters TAU_LOW] [expr {0.5e-6 / log(500.0)}] 1e-15
}
case model_parameters_step_backwards_fails {
    raises {model::parameters [model_blocks {held_low_first 0.64}] 0.652 $model_wells}
}
case model_parameters_ramp_upward_fails {
    raises {model::parameters [model_blocks {readout_ramp_end 1.06}] 0.652 $model_wells}
}
case model_parameters_garbled_fails {
    raises {model::parameters [model_blocks {charge_low nan}] 0.652 $model_wells}
}

# threshold log
case model_threshold_known {
    set handle [open [file join $cases model threshold.log]]
    set text [read $handle]
    close $handle
    near [model::threshold $text] 0.652 1e-12
}
case model_threshold_undecided_fails {
    raises {model::threshold "result threshold 0.652\nresult slope -0.998\nresult undecided 1\nresult outside 0\n"}
}
case model_threshold_missing_fails {
    raises {model::threshold "result threshold 0.652\nresult undecided 0\nresult outside 0\n"}
}

# Icarus output
set model_currents {0.0 1e-9 2e-8}
case model_points_known {
    set points [model::points "VCD info\npoint 1 0.000000e+00 4.6e-01 0\npoint 2 1.000000e-09 6.2e-01 0\npoint 3 2.000000e-08 8.1e-01 1\npoints 3\n" $model_currents]
    expr {[llength $points] == 3 && [lindex $points 2 1] == 0.81 && [lindex $points 2 2] == 1 && [lindex $points 1 0] == 1e-9}
}
case model_points_swapped_fails {
    raises {model::points "point 2 1.000000e-09 6.2e-01 0\npoint 1 0.000000e+00 4.6e-01 0\npoint 3 2.000000e-08 8.1e-01 1\npoints 3\n" $model_currents}
}
case model_points_missing_fails {
    raises {model::points "point 1 0.000000e+00 4.6e-01 0\npoint 2 1.000000e-09 6.2e-01 0\npoints 2\n" $model_currents}
}
case model_points_garbled_fails {
    raises {model::points "point 1 0.000000e+00 4.6e-01 0\npoint 2 1.000000e-09 nan 0\npoint 3 2.000000e-08 8.1e-01 1\npoints 3\n" $model_currents}
}
case model_points_unfinished_fails {
    raises {model::points "point 1 0.000000e+00 4.6e-01 0\npoint 2 1.000000e-09 6.2e-01 0\npoint 3 2.000000e-08 8.1e-01 1\n" $model_currents}
}

# comparison of two sweeps, paired by photocurrent
set model_sweep {{0.0 0.460 0} {1e-9 0.620 0} {2e-8 0.810 1}}
set transistor_sweep {{0.0 0.462 0} {1e-9 0.615 0} {2e-8 0.809 1}}
case model_compare_known {
    set result [model::compare $model_sweep $transistor_sweep]
    expr {[near [dict get $result error_mv] 5.0 1e-9] && [near [dict get $result error_pct] 1.0 1e-9]
          && [near [dict get $result worst_na] 1.0 1e-9] && [dict get $result gain_mismatches] == 0}
}
case model_compare_swapped_order {
    set result [model::compare $model_sweep [lreverse $transistor_sweep]]
    near [dict get $result error_pct] 1.0 1e-9
}
case model_compare_gain_mismatch {
    expr {[dict get [model::compare $model_sweep {{0.0 0.462 0} {1e-9 0.615 1} {2e-8 0.809 1}}] gain_mismatches] == 1}
}
case model_compare_missing_fails {
    raises {model::compare $model_sweep [lrange $transistor_sweep 0 1]}
}
case model_compare_other_current_fails {
    raises {model::compare $model_sweep {{0.0 0.462 0} {1.1e-9 0.615 0} {2e-8 0.809 1}}}
}

# switch-over of a ladder and the sweep around it
case model_switch_known {
    near [model::switch_current {{1e-10 0.5 0} {2e-10 0.6 0} {3e-10 0.68 1} {4e-10 0.69 1}}] 2.5e-10 1e-18
}
case model_switch_back_fails {
    raises {model::switch_current {{1e-10 0.5 0} {2e-10 0.68 1} {3e-10 0.6 0}}}
}
case model_switch_none_fails {
    raises {model::switch_current {{1e-10 0.5 0} {2e-10 0.6 0}}}
}
case model_sweep_known {
    set currents [model::sweep_currents 0.6e-9 110e-15]
    expr {[llength $currents] == 11 && [lindex $currents 0] == 0.0 && [near [lindex $currents 3] 0.51e-9 1e-18]
          && [near [lindex $currents end] [expr {10 * 110e-15 / 6.2e-6}] 1e-15]}
}
case model_sweep_overlap_fails {
    raises {model::sweep_currents 5e-9 110e-15}
}

# dynamic range: 713,000 electrons over 45 electrons of read noise and the kTC of 11 fF at 27 C
case model_dynamic_range_known {
    set electron 1.602176634e-19
    set result [model::dynamic_range [expr {713000 * $electron}] [expr {45 * $electron * 1e13}] 11e-15 1e13 27 1.0]
    set ktc [expr {sqrt(1.380649e-23 * 300.15 * 11e-15) / $electron}]
    expr {[near [dict get $result read_noise_e] 45.0 1e-9] && [near [dict get $result reset_ktc_e] $ktc 1e-9]
          && [near [dict get $result dynamic_range_db] [expr {20 * log10(713000 / hypot(45, $ktc))}] 1e-9]
          && [near [dict get $result dynamic_range_db] 81.0 0.5]}
}
case model_dynamic_range_no_noise_fails {
    raises {model::dynamic_range 1e-13 0.0 11e-15 1e13 27 1.0}
}
# a tenth of the reset kTC left, whichever sign the rejection has
case model_dynamic_range_rejection {
    set electron 1.602176634e-19
    set ktc [expr {sqrt(1.380649e-23 * 300.15 * 11e-15) / $electron}]
    set plus [model::dynamic_range [expr {713000 * $electron}] [expr {45 * $electron * 1e13}] 11e-15 1e13 27 0.1]
    set minus [model::dynamic_range [expr {713000 * $electron}] [expr {45 * $electron * 1e13}] 11e-15 1e13 27 -0.1]
    expr {[near [dict get $plus reset_left_e] [expr {0.1 * $ktc}] 1e-9] && [near [dict get $minus noise_floor_e] [dict get $plus noise_floor_e] 1e-12]
          && [near [dict get $plus dynamic_range_db] [expr {20 * log10(713000 / hypot(45, 0.1 * $ktc))}] 1e-9]}
}
case model_dynamic_range_garbled_rejection_fails {
    raises {model::dynamic_range 1e-13 1e-4 11e-15 1e13 27 nan}
}

# the model itself with ideal blocks: dark reads vrefs, since the reference after RST holds its step too,
# 0.96 fC from clock 8 to 56 reads 96 mV on high gain, 12.4 fC from clock 6 to 68 with the RST step shares
# onto 400 fF against C_L's reset level above the lift of 0.26 V, with 3.5 mV of drift on C_S after the
# stage's reset, and a flood ends at the buffer's top
set model_ideal [dict create C_PD 10e-15 C_OF 390e-15 V_BARRIER 0.8 V_RESET 1.5 V_RST_STEP 0.1 V_OF_RESET 1.5 \
    V_OVF_STEP 0.0 I_DARK 0.0 A_SF 1.0 V_COL_RESET 1.3 V_CLAMP 1.2 V_REFS 0.4 V_THR 0.65 C_O_RATIO 0.4 G_HIGH 1.0 G_LOW 1.0 G_DRIFT 1.0 \
    V_OFFSET_HIGH 0.0 V_HOLD_STEP_HIGH 0.0 V_OFFSET_LOW 0.0 TAU_HIGH 1e-12 TAU_LOW 1e-12 V_STAGE_TOP 1.8 \
    V_CMP_OFFSET 0.0 V_BUFFER_OFFSET 0.0 V_BUFFER_TOP 1.5]
case model_ideal_known {
    set points [model::run_model [model_folder ideal] sweep $model_ideal {0.0 0.2e-9 2e-9 400e-9}]
    expr {[near [lindex $points 0 1] 0.4 1e-6] && [lindex $points 0 2] == 0 && [near [lindex $points 1 1] 0.496 1e-6]
          && [lindex $points 1 2] == 0 && [near [lindex $points 2 1] 0.697 1e-6] && [lindex $points 2 2] == 1
          && [near [lindex $points 3 1] 1.5 1e-12]}
}
case model_missing_parameter_fails {
    set parameters $model_ideal
    dict unset parameters TAU_LOW
    raises {model::run_model [model_folder missing] sweep $parameters {0.0}}
}
case model_garbled_currents_fail {
    global root
    set folder [model_folder garbled]
    model::run_model $folder sweep $model_ideal {0.0}
    write_file [file join $folder garbled.txt] "0\n1e-9\nbright\n"
    raises {exec vvp -n [file join $folder sweep.vvp] +currents=[file join $folder garbled.txt]}
}
