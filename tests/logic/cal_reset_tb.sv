`timescale 1ns / 1ps

module cal_reset_tb;

    localparam real CLOCK_NS = 100.0;

    logic clk = 1'b0;
    logic clock_on = 1'b0;
    logic rst_n = 1'bx;
    logic bias_ok = 1'bx;
    logic gain = 1'bx;
    logic cmp_in = 1'b0;
    logic cmp;
    logic cal;
    logic [4:0] trim;
    logic spare;
    logic trim_limit;

    // output bits unknown at any check, and known bits off their reset value
    logic [8:0] unknown = '0;
    int wrong_values = 0;
    int checks = 0;

    always #(CLOCK_NS / 2.0) if (clock_on) clk = ~clk;

    cal_logic dut (.*);

    initial begin
        #(CLOCK_NS * 10000.0);
        $fatal(1, "cal_reset_tb: ran past its bound of 10000 clocks");
    end

    task automatic check(input string where);
        logic [8:0] outputs;
        outputs = {cmp, cal, trim, spare, trim_limit};
        checks++;
        for (int index = 0; index < 9; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown[index] = 1'b1;
        if (outputs !== {cmp_in, 1'b0, 5'd16, 1'b0, 1'b0}) begin
            wrong_values++;
            $display("%s: cmp %b cal %b trim %b spare %b trim_limit %b", where, cmp, cal, trim, spare, trim_limit);
        end
    endtask

    initial begin
        // power-up: every input unknown except the idle strobe, and no clock yet
        #10 rst_n = 1'b0;
        #1 check("reset without a clock");

        clock_on = 1'b1;
        repeat (3) @(posedge clk);
        #1 check("reset with the clock running");

        // released with the comparator's flag still unknown and bias_ok low
        #29 rst_n = 1'b1;
        bias_ok = 1'b0;
        @(posedge clk) #1 check("first clock after reset");
        repeat (20) begin
            @(posedge clk) #1 check("bias_ok low after reset");
        end

        // once the search runs, a reset between edges clears it at once
        bias_ok = 1'b1;
        gain = 1'b1;
        for (int clock = 0; clock < 200 && cal !== 1'b1; clock++) @(posedge clk);
        if (cal !== 1'b1) $fatal(1, "cal_reset_tb: the search never started");
        repeat (6) @(posedge clk);
        #37 rst_n = 1'b0;
        #1 check("reset during the search");
        @(posedge clk) #1 check("reset during the search, next clock");

        $display("%0d checks", checks);
        $display("unknown_outputs = %0d", $countones(unknown));
        $display("reset_value_errors = %0d", wrong_values);
        $finish;
    end

endmodule
