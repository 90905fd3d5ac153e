`timescale 1ns / 1ps

// 3T pixel with its lateral overflow capacitor, read by the follower onto the column line
module pixel_model #(
    parameter real C_PD,          // photodiode node with the follower gate and wiring (F)
    parameter real C_OF,          // overflow node (F)
    parameter real V_RESET,       // photodiode while RST is on (V)
    parameter real V_BARRIER,     // photodiode once it spills over OVF at the barrier level (V)
    parameter real V_RST_STEP,    // fall of the photodiode as RST turns off (V)
    parameter real V_OF_RESET,    // overflow node once OVF has fallen to the barrier (V)
    parameter real V_OVF_STEP,    // rise of the shared node as OVF opens (V)
    parameter real I_DARK,        // (A)
    parameter real A_SF,          // follower gain
    parameter real V_COL_RESET,   // column line at reset (V)
    parameter real V_CLAMP,       // gate of the column clamp, a copy of the follower (V)
    parameter real T_CLOCK        // (s)
) (
    input  logic clk,
    input  logic rst,
    input  logic ovf,             // 1 fully open, 0 at the barrier level vovb
    input  logic clamp,           // the column clamp on
    input  real  photocurrent,
    output real  column_start,
    output real  column_end
);
    localparam real V_START = V_RESET - V_RST_STEP;
    localparam real C_SHARED = C_PD + C_OF;

    real photodiode = V_RESET;
    real overflow = V_RESET;
    real charge;
    real part;
    logic integrating = 0;
    logic shared = 0;

    function automatic real least(input real a, input real b);
        return a < b ? a : b;
    endfunction

    // the column source holds the line at vss once the follower is off, and the clamp, while it is on,
    // holds it where the follower would stand with its gate at V_CLAMP
    function automatic real column_level(input real level);
        real column;
        column = V_COL_RESET - A_SF * (V_RESET - (clamp && level < V_CLAMP ? V_CLAMP : level));
        return column > 0.0 ? column : 0.0;
    endfunction

    // Each rising edge closes the clock period whose phases are still on the inputs.
    always @(posedge clk) begin
        // events at the start of the period
        if (rst) begin
            photodiode = V_RESET;
            overflow = ovf ? V_RESET : V_OF_RESET;
            integrating = 0;
            shared = 0;
        end else if (!integrating) begin
            photodiode = V_START;
            integrating = 1;
        end
        if (!rst && ovf && !shared) begin
            photodiode = (C_PD * photodiode + C_OF * overflow) / C_SHARED + V_OVF_STEP;
            overflow = photodiode;
            shared = 1;
        end
        column_start <= column_level(photodiode);

        // photocharge of the period: the photodiode alone down to the barrier, the excess over it
        // into C_OF until that node reaches the barrier too, then both nodes together
        if (!rst) begin
            charge = (photocurrent + I_DARK) * T_CLOCK;
            if (shared) begin
                photodiode = photodiode - charge / C_SHARED;
                overflow = photodiode;
            end else begin
                part = least(charge, photodiode > V_BARRIER ? (photodiode - V_BARRIER) * C_PD : 0.0);
                photodiode = photodiode - part / C_PD;
                charge = charge - part;
                part = least(charge, overflow > V_BARRIER ? (overflow - V_BARRIER) * C_OF : 0.0);
                overflow = overflow - part / C_OF;
                charge = charge - part;
                photodiode = photodiode - charge / C_SHARED;
                overflow = overflow - charge / C_SHARED;
            end
        end
        column_end <= column_level(photodiode);
    end
endmodule
