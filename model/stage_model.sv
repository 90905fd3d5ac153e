`timescale 1ns / 1ps

// double-sampling stage: inverting charge amplifier with C_S = C_F, the low-gain reference C_L, the C_O
// lift and the two holds
module stage_model #(
    parameter real V_REFS,            // dark level (V)
    parameter real V_THR,             // threshold level, on the plate of C_O until lgo rises (V)
    parameter real C_O_RATIO,         // C_O over C_F; the plate steps from V_THR to vss
    parameter real G_HIGH,            // stage gain during the high-gain sample
    parameter real G_LOW,             // stage gain from C_L during the low-gain sample
    parameter real G_DRIFT,           // gain from C_S for the column's fall after the stage's reset
    parameter real V_OFFSET_HIGH,     // output at dark before the strobe, less V_REFS (V)
    parameter real V_HOLD_STEP_HIGH,  // held high-gain level less the output before the strobe (V)
    parameter real V_OFFSET_LOW,      // held low-gain level at dark, less V_REFS and the lift (V)
    parameter real TAU_HIGH,          // time constant with C_HH on the output (s)
    parameter real TAU_LOW,           // time constant with C_HL on the output (s)
    parameter real V_STAGE_TOP,       // highest output (V)
    parameter real T_CLOCK            // (s)
) (
    input  logic clk,
    input  logic az,
    input  logic hh,
    input  logic hl,
    input  logic lgo,
    input  logic lr,
    input  real  column_start,
    input  real  column_end,
    output real  level,
    output real  held_high,
    output real  held_low
);
    real reference = 0.0;
    real reference_low = 0.0;
    real column_before = 0.0;
    real stage = V_REFS;
    logic hh_before = 0;
    logic hl_before = 0;
    logic lr_before = 1;

    initial begin
        held_high = V_REFS;
        held_low = V_REFS;
    end

    // The output rises from V_REFS by as much as the column falls below the reference on C_S. Once lgo
    // has stepped the plate of C_O from V_THR to vss, C_L's plate is back on the column, so the low-gain
    // reading adds the column's fall below the reset level that C_L held, C_O / C_F x V_THR higher.
    function automatic real target(input real column, input logic lift);
        real value;
        if (lift)
            value = V_REFS + C_O_RATIO * V_THR + V_OFFSET_LOW + G_LOW * (reference_low - column)
                + G_DRIFT * (reference - column);
        else
            value = V_REFS + V_OFFSET_HIGH + G_HIGH * (reference - column);
        return value < V_STAGE_TOP ? value : V_STAGE_TOP;
    endfunction

    // first-order approach to a target that moves linearly over one clock period
    function automatic real follow(input real start, input real from, input real to, input real tau);
        real slope;
        slope = (to - from) / T_CLOCK;
        return to - slope * tau + (start - from + slope * tau) * $exp(-T_CLOCK / tau);
    endfunction

    // The phases are those of the period that the pixel closed at the rising edge before.
    always @(negedge clk) begin
        // events at the start of the period: a hold that opens keeps the output, and a hold that
        // closes pulls the output to its capacitor's old level, from which the stage recovers.
        if (!hh && hh_before)
            held_high = stage + V_HOLD_STEP_HIGH;
        if (!hl && hl_before)
            held_low = stage;
        if (hh && !hh_before)
            stage = held_high;
        if (hl && !hl_before)
            stage = held_low;
        level <= stage;

        // the period itself; C_L's plate holds the column from the period in which lr falls
        if (lr_before && !lr)
            reference_low = column_before;
        if (az) begin
            reference = column_end;
            stage = V_REFS + V_OFFSET_HIGH;
        end else begin
            stage = follow(stage, target(column_start, lgo), target(column_end, lgo), hl ? TAU_LOW : TAU_HIGH);
        end
        column_before = column_end;
        hh_before = hh;
        hl_before = hl;
        lr_before = lr;
    end
endmodule
