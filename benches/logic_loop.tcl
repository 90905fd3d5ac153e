# the calibration logic's RTL inside ngspice through d_cosim, shared by cal_replay and row_cycle

namespace eval logic_loop {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# rtl/cal_logic.sv compiled for Icarus into folder/cal_logic. d_cosim needs a timescale, which a
# file of its own gives the RTL ahead of it.
proc logic_loop::compile {folder} {
    variable root
    file mkdir $folder
    set timescale [file join $folder timescale.v]
    set handle [open $timescale w]
    puts $handle "`timescale 1ns/1ps"
    close $handle
    set logic [file join $folder cal_logic]
    if {[catch {exec iverilog -g2012 -o $logic $timescale [file join $root rtl cal_logic.sv] 2>@1} message]} {
        error "iverilog failed: $message"
    }
    return $logic
}

# the logic on a 10 MHz clock, out of reset at release (in seconds), its strobe input on timing_drive
# and its strobe output on cmp through 1 kOhm from the net strobe. bias_ok comes from the net ready,
# the bias block's output, or from a bench source at 0.3 us when ready is empty. The logic is named
# from the deck's own folder, since ngspice lowers the case of the path in the model line. The
# bridges into the logic switch at half the supply with no band between, since an unknown state on a
# clock edge counts in the logic as a second edge.
proc logic_loop::netlist {logic half strobe {ready ""} {release 2e-7}} {
    set source ""
    if {$ready eq ""} {
        set ready bias_drive
        set source "vbias bias_drive 0 pwl(0 0 300n 0 302n {vdd})\n"
    }
    set text "* calibration logic in the loop
vclock clock_drive 0 pulse(0 {vdd} 50n 2n 2n 48n 100n)
vreset reset_drive 0 pwl(0 0 [format %.6g $release] 0 [format %.6g [expr {$release + 2e-9}]] {vdd})
${source}asense \[clock_drive reset_drive $ready gain timing_drive\] \[clock reset_n ok_digital gain_digital timing\] sense
.model sense adc_bridge in_low=$half in_high=$half
alogic \[clock reset_n ok_digital gain_digital timing\] \[cmp_digital cal_digital bit4 bit3 bit2 bit1 bit0 spare_digital limit\] logic
.model logic d_cosim simulation=\"ivlng\" sim_args=\[\"$logic\"\]
adrive \[cmp_digital cal_digital bit4 bit3 bit2 bit1 bit0 spare_digital limit\] \[$strobe cal_drive trim4_drive trim3_drive trim2_drive trim1_drive trim0_drive spare_drive limit_drive\] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
rcmp $strobe cmp 1k
rcal cal_drive cal 1k
rspare spare_drive spare 1k
rlimit limit_drive 0 100k
"
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        append text "rtrim$bit trim${bit}_drive trim$bit 1k\n"
    }
    return $text
}

# control lines that echo the code on trim4..trim0 and whether cal and spare are low at the end of
# the transient, as "result code" and "result held"
proc logic_loop::held_lines {} {
    return {let last = length(time) - 1
let supply = v(vdda)[last]
let code = (v(trim4)[last] gt supply / 2) * 16 + (v(trim3)[last] gt supply / 2) * 8 + (v(trim2)[last] gt supply / 2) * 4 + (v(trim1)[last] gt supply / 2) * 2 + (v(trim0)[last] gt supply / 2)
let held = (v(cal)[last] lt supply / 2) * (v(spare)[last] lt supply / 2)
echo result code $&code
echo result held $&held}
}

# clocks from the logic's first rising edge after bias_ok to the edge on which cal fell; the edges
# of the netlist's clock are at 50 ns + k x 100 ns, and cal falls 2 ns after its edge through the bridge
proc logic_loop::clocks {ok_rise cal_fall} {
    set first [expr {ceil(($ok_rise - 50e-9) / 100e-9) * 100e-9 + 50e-9}]
    return [expr {round(($cal_fall - $first) / 100e-9)}]
}
