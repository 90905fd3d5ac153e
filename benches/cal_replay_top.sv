`timescale 1ns/1ps

// the calibration logic with its trim code split into bits, for d_cosim in ngspice
module cal_replay_top (
    input  logic clk,
    input  logic rst_n,
    input  logic bias_ok,
    input  logic gain,
    input  logic cmp_in,
    output logic cmp,
    output logic cal,
    output logic trim4,
    output logic trim3,
    output logic trim2,
    output logic trim1,
    output logic trim0,
    output logic spare,
    output logic trim_limit
);

    cal_logic logic_under_test (
        .clk(clk),
        .rst_n(rst_n),
        .bias_ok(bias_ok),
        .gain(gain),
        .cmp_in(cmp_in),
        .cmp(cmp),
        .cal(cal),
        .trim({trim4, trim3, trim2, trim1, trim0}),
        .spare(spare),
        .trim_limit(trim_limit)
    );

endmodule
