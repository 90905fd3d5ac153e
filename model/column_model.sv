`timescale 1ns / 1ps

// real-number model of one column
module column_model #(
    // pixel
    parameter real C_PD,
    parameter real C_OF,
    parameter real V_BARRIER,
    parameter real V_RESET,
    parameter real V_RST_STEP,
    parameter real V_OF_RESET,
    parameter real V_OVF_STEP,
    parameter real I_DARK,
    parameter real A_SF,
    parameter real V_COL_RESET,
    parameter real V_CLAMP,

    // stage
    parameter real V_REFS,
    parameter real V_THR,
    parameter real C_O_RATIO,
    parameter real G_HIGH,
    parameter real G_LOW,
    parameter real G_DRIFT,
    parameter real V_OFFSET_HIGH,
    parameter real V_HOLD_STEP_HIGH,
    parameter real V_OFFSET_LOW,
    parameter real TAU_HIGH,
    parameter real TAU_LOW,
    parameter real V_STAGE_TOP,

    // comparator and buffer
    parameter real V_CMP_OFFSET,
    parameter real V_BUFFER_OFFSET,
    parameter real V_BUFFER_TOP,

    parameter real T_CLOCK = 100e-9
) (
    input  logic clk,
    input  logic rst,
    input  logic ovf,
    input  logic az,
    input  logic hh,
    input  logic hl,
    input  logic lgo,
    input  logic lr,
    input  logic clamp,
    input  logic cmp,
    input  real  photocurrent,
    output real  out,
    output logic gain
);
    real column_start;
    real column_end;
    real level;
    real held_high;
    real held_low;
    real selected;
    logic az_period = 1;
    logic hh_period = 0;
    logic hl_period = 0;
    logic lgo_period = 0;
    logic lr_period = 1;
    logic cmp_period = 0;

    // The pixel closes each clock period at the rising edge, and the stage follows at the falling edge
    // from copies of the same period's phases, so that neither reads a value being written.
    always @(posedge clk)
        {az_period, hh_period, hl_period, lgo_period, lr_period, cmp_period} <= {az, hh, hl, lgo, lr, cmp};

    pixel_model #(
        .C_PD(C_PD), .C_OF(C_OF), .V_BARRIER(V_BARRIER), .V_RESET(V_RESET), .V_RST_STEP(V_RST_STEP),
        .V_OF_RESET(V_OF_RESET), .V_OVF_STEP(V_OVF_STEP), .I_DARK(I_DARK), .A_SF(A_SF),
        .V_COL_RESET(V_COL_RESET), .V_CLAMP(V_CLAMP), .T_CLOCK(T_CLOCK)
    ) pixel (
        .clk(clk), .rst(rst), .ovf(ovf), .clamp(clamp), .photocurrent(photocurrent),
        .column_start(column_start), .column_end(column_end)
    );

    stage_model #(
        .V_REFS(V_REFS), .V_THR(V_THR), .C_O_RATIO(C_O_RATIO), .G_HIGH(G_HIGH), .G_LOW(G_LOW), .G_DRIFT(G_DRIFT),
        .V_OFFSET_HIGH(V_OFFSET_HIGH), .V_HOLD_STEP_HIGH(V_HOLD_STEP_HIGH), .V_OFFSET_LOW(V_OFFSET_LOW),
        .TAU_HIGH(TAU_HIGH), .TAU_LOW(TAU_LOW),
        .V_STAGE_TOP(V_STAGE_TOP), .T_CLOCK(T_CLOCK)
    ) stage (
        .clk(clk), .az(az_period), .hh(hh_period), .hl(hl_period), .lgo(lgo_period), .lr(lr_period),
        .column_start(column_start), .column_end(column_end),
        .level(level), .held_high(held_high), .held_low(held_low)
    );

    comparator_model #(
        .V_THR(V_THR), .V_CMP_OFFSET(V_CMP_OFFSET)
    ) comparator (
        .clk(clk), .cmp(cmp_period), .level(level), .gain(gain)
    );

    // mux and buffer
    assign selected = (gain ? held_low : held_high) + V_BUFFER_OFFSET;
    assign out = selected < V_BUFFER_TOP ? selected : V_BUFFER_TOP;
endmodule
