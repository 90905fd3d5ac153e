`timescale 1ns / 1ps

// saturation comparator: gain is 1 when the stage output was above the threshold as cmp rose
module comparator_model #(
    parameter real V_THR,          // (V)
    parameter real V_CMP_OFFSET    // threshold in the column less V_THR, at the mid trim code (V)
) (
    input  logic clk,
    input  logic cmp,
    input  real  level,
    output logic gain
);
    logic cmp_before = 0;

    initial gain = 0;

    // The strobe seen here is that of the period before the one just closed, and level is the stage
    // output as it rose.
    always @(posedge clk) begin
        if (cmp && !cmp_before)
            gain <= level > V_THR + V_CMP_OFFSET;
        cmp_before = cmp;
    end
endmodule
