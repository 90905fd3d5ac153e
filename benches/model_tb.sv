`timescale 1ns / 1ps

// benches/model.tcl writes model_parameters.svh for each run and reads the lines "point INDEX CURRENT
// OUT GAIN" and "points COUNT"
module model_tb;
    `include "model_parameters.svh"

    logic clk = 0;
    logic rst, ovf, clamp, az, hh, hl, lgo, lr, cmp;
    real photocurrent = 0.0;
    real out;
    logic gain;

    real currents[$];
    integer clock = 0;
    integer row = 0;

    column_model #(
        .C_PD(C_PD), .C_OF(C_OF), .V_BARRIER(V_BARRIER), .V_RESET(V_RESET), .V_RST_STEP(V_RST_STEP),
        .V_OF_RESET(V_OF_RESET), .V_OVF_STEP(V_OVF_STEP), .I_DARK(I_DARK), .A_SF(A_SF),
        .V_COL_RESET(V_COL_RESET), .V_CLAMP(V_CLAMP), .V_REFS(V_REFS), .V_THR(V_THR), .C_O_RATIO(C_O_RATIO),
        .G_HIGH(G_HIGH), .G_LOW(G_LOW), .G_DRIFT(G_DRIFT), .V_OFFSET_HIGH(V_OFFSET_HIGH), .V_HOLD_STEP_HIGH(V_HOLD_STEP_HIGH),
        .V_OFFSET_LOW(V_OFFSET_LOW), .TAU_HIGH(TAU_HIGH), .TAU_LOW(TAU_LOW), 
         .V_STAGE_TOP(V_STAGE_TOP), .V_CMP_OFFSET(V_CMP_OFFSET),
        .V_BUFFER_OFFSET(V_BUFFER_OFFSET), .V_BUFFER_TOP(V_BUFFER_TOP)
    ) dut (
        .clk(clk), .rst(rst), .ovf(ovf), .az(az), .hh(hh), .hl(hl), .lgo(lgo), .lr(lr), .clamp(clamp), .cmp(cmp),
        .photocurrent(photocurrent), .out(out), .gain(gain)
    );

    // row timing of the README, clocks 0 to 99 of 10 MHz
    task automatic phases(input integer at);
        rst <= at < 6;
        ovf <= at < 4 || at >= 57;
        clamp <= at < 9;
        az <= at < 8 || (at >= 58 && at < 61) || at >= 69;
        lr <= at < 5 || at >= 62;
        hh <= at >= 44 && at < 56;
        cmp <= at >= 53 && at < 58;
        hl <= at >= 63 && at < 68;
        lgo <= at >= 62;
    endtask

    always #50 clk = ~clk;

    initial begin
        string path;
        integer file;
        integer status;
        real value;

        if (!$value$plusargs("currents=%s", path))
            $fatal(1, "no +currents=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot read %0s", path);
        forever begin
            status = $fscanf(file, " %g", value);
            if (status != 1 && $feof(file))
                break;
            if (status != 1)
                $fatal(1, "%0s: entry %0d is not a number", path, currents.size() + 1);
            if (value < 0.0)
                $fatal(1, "%0s: negative photocurrent %g", path, value);
            currents.push_back(value);
        end
        $fclose(file);
        if (currents.size() == 0)
            $fatal(1, "%0s holds no photocurrent", path);
        phases(0);
    end

    always @(posedge clk) begin
        if (clock == 99) begin
            clock <= 0;
            row <= row + 1;
            photocurrent <= currents[row];
            phases(0);
        end else begin
            clock <= clock + 1;
            phases(clock + 1);
        end
    end

    // a dark settling row, then one row for each photocurrent, read at clock 95
    always @(negedge clk) begin
        if (clock == 95 && row > 0)
            $display("point %0d %.6e %.9e %0d", row, currents[row - 1], out, gain);
        if (clock == 99 && row == currents.size()) begin
            $display("points %0d", currents.size());
            $finish;
        end
    end
endmodule
