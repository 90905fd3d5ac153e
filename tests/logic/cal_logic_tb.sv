`timescale 1ns / 1ps

module cal_logic_tb;

    localparam real CLOCK_NS = 100.0;
    // 2^-9 V, about 2 mV, so that an offset on a decision level is exact in binary
    localparam real STEP = 1.953125e-3;
    localparam real VTHR = 0.65;
    localparam real VREFS = 0.40;
    localparam int HOLD_BOUND = 200;
    localparam int LATE_CLOCKS = 400;

    typedef enum {
        PLAIN,
        LATE_BIAS,
        BIAS_DROP,
        RESET_DURING,
        STROBE_DURING,
        BIAS_DROP_AFTER
    } disturbance_t;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic bias_ok = 1'b0;
    logic cmp_in = 1'b0;
    logic gain;
    logic cmp;
    logic cal;
    logic [4:0] trim;
    logic spare;
    logic trim_limit;
    real signal = VTHR;
    real offset = 0.0;

    int failures = 0;
    int cases = 0;
    int clocks_most = 0;
    bit unmeasured = 1'b0;
    int seed = 20261225;

    always #(CLOCK_NS / 2.0) clk = ~clk;

    cal_logic dut (.*);

    comparator_model #(
        .STEP(STEP),
        .CLOCK_NS(CLOCK_NS)
    ) comparator (
        .cmp,
        .cal,
        .trim,
        .spare,
        .biased(bias_ok),
        .signal,
        .vthr(VTHR),
        .offset,
        .gain
    );

    // a bench that hangs must not look like a pass
    initial begin
        #(CLOCK_NS * 100000.0);
        $fatal(1, "cal_logic_tb: ran past its bound of 100000 clocks");
    end

    task automatic fail(input string name, input string what);
        failures++;
        $display("FAIL %s: %s", name, what);
    endtask

    // largest code whose threshold with the half step lies below vthr
    function automatic int expected_code(input real level);
        int code = 0;
        for (int candidate = 0; candidate < 32; candidate++)
            if (level + STEP * (candidate - 16.0) - STEP / 2.0 < 0.0) code = candidate;
        return code;
    endfunction

    task automatic check_reset_values(input string name);
        if (cal !== 1'b0 || spare !== 1'b0 || trim !== 5'd16 || trim_limit !== 1'b0 || cmp !== cmp_in)
            fail(name, $sformatf("in reset cal %b spare %b trim %b trim_limit %b cmp %b cmp_in %b",
                                 cal, spare, trim, trim_limit, cmp, cmp_in));
    endtask

    task automatic wait_strobes(input string name, input int count);
        for (int clock = 0; clock < HOLD_BOUND && comparator.strobes < count; clock++) @(posedge clk);
        if (comparator.strobes < count) fail(name, "the search never fired the comparator");
    endtask

    // the stage sits at its dark level while the search runs, unless a case puts it at vthr
    task automatic run_case(input string name, input real offset_steps, input disturbance_t disturbance,
                            input real search_signal = VREFS);
        realtime start;
        realtime held;
        int strobes_at_start;
        int violations_at_start;
        int expected;
        int clocks;
        bit seen_cal;
        bit done;
        real residual;
        logic [4:0] code;
        real phase_ns;

        cases++;
        offset = offset_steps * STEP;
        expected = expected_code(offset);
        signal = search_signal;
        phase_ns = 1.0 + (cases * 37) % 98;

        // reset with the supplies not yet up
        rst_n = 1'b0;
        bias_ok = 1'b0;
        cmp_in = 1'b0;
        repeat (3) @(posedge clk);
        #1 check_reset_values(name);
        #29 rst_n = 1'b1;

        strobes_at_start = comparator.strobes;
        repeat (disturbance == LATE_BIAS ? LATE_CLOCKS : 4) @(posedge clk);
        if (cal !== 1'b0 || comparator.strobes != strobes_at_start)
            fail(name, "the logic moved before bias_ok");

        #(phase_ns) bias_ok = 1'b1;
        start = $realtime;
        strobes_at_start = comparator.strobes;
        violations_at_start = comparator.violations;

        if (disturbance == BIAS_DROP || disturbance == RESET_DURING || disturbance == STROBE_DURING) begin
            wait_strobes(name, strobes_at_start + 2);
            if (disturbance == BIAS_DROP) begin
                #17 bias_ok = 1'b0;
                repeat (6) @(posedge clk);
                if (cal !== 1'b0 || trim !== 5'd16) fail(name, "the search went on without bias_ok");
                #33 bias_ok = 1'b1;
                start = $realtime;
                strobes_at_start = comparator.strobes;
            end else if (disturbance == RESET_DURING) begin
                #23 rst_n = 1'b0;
                #1 check_reset_values(name);
                repeat (2) @(posedge clk);
                #1 check_reset_values(name);
                #40 rst_n = 1'b1;
                start = $realtime;
                strobes_at_start = comparator.strobes;
            end else begin
                // the timing generator's strobe, 2 ns after its edge, for five clocks
                @(posedge clk) #2 cmp_in = 1'b1;
                repeat (5) @(posedge clk);
                #2 cmp_in = 1'b0;
            end
        end

        // a held code is cal falling after it rose
        seen_cal = 1'b0;
        done = 1'b0;
        for (int clock = 0; clock < HOLD_BOUND && !done; clock++) begin
            @(negedge clk);
            if (cal === 1'b1) seen_cal = 1'b1;
            else if (seen_cal && cal === 1'b0) done = 1'b1;
        end
        if (!done) begin
            fail(name, $sformatf("no held code within %0d clocks", HOLD_BOUND));
            unmeasured = 1'b1;
            return;
        end
        held = $realtime - CLOCK_NS / 2.0;
        clocks = int'($ceil((held - start) / CLOCK_NS));
        if (clocks > clocks_most) clocks_most = clocks;

        code = trim;
        residual = offset + STEP * (code - 16.0);
        $display("case %-24s offset %7.2f steps  code %2d  expected %2d  residual %6.3f steps  flag %b  clocks %0d",
                 name, offset_steps, code, expected, residual / STEP, trim_limit, clocks);
        if (code !== expected) fail(name, $sformatf("code %0d, expected %0d", code, expected));
        if (spare !== 1'b0) fail(name, "spare still high with the code held");
        if (trim_limit !== (expected == 0 || expected == 31))
            fail(name, $sformatf("trim_limit %b at code %0d", trim_limit, code));
        if (offset_steps >= -15.5 && offset_steps <= 16.5 && (residual > STEP / 2.0 || residual < -STEP / 2.0))
            fail(name, $sformatf("residual %0.3f steps after an offset within the range", residual / STEP));
        if (comparator.strobes - strobes_at_start != 5)
            fail(name, $sformatf("%0d strobes in the search", comparator.strobes - strobes_at_start));
        if (comparator.violations != violations_at_start)
            fail(name, $sformatf("%0d strobe timing violations", comparator.violations - violations_at_start));

        // the code is held, also through a later loss of bias_ok
        for (int clock = 0; clock < 40; clock++) begin
            if (disturbance == BIAS_DROP_AFTER) bias_ok = !(clock >= 10 && clock < 16);
            @(negedge clk);
            if (trim !== code || cal !== 1'b0 || spare !== 1'b0) begin
                fail(name, "the code was not held");
                break;
            end
        end

        // the timing generator's strobes pass, and the trimmed threshold lies within half a step of vthr
        for (int side = 0; side < 2; side++) begin
            signal = VTHR + (side == 0 ? 0.6 : -0.6) * STEP;
            repeat (3) @(posedge clk);
            #2 cmp_in = 1'b1;
            #1 if (cmp !== 1'b1) fail(name, "cmp_in did not reach cmp");
            repeat (5) @(posedge clk);
            #2 cmp_in = 1'b0;
            #1 if (cmp !== 1'b0) fail(name, "cmp did not fall with cmp_in");
            repeat (2) @(posedge clk);
            if (code != 0 && code != 31 && gain !== (side == 0))
                fail(name, $sformatf("gain %b at %0.1f steps from vthr", gain, (signal - VTHR) / STEP));
        end
        if (comparator.violations != violations_at_start)
            fail(name, "strobe timing violations in the row strobes");
    endtask

    initial begin
        real level;

        // across the range, both signs, unequal sizes
        run_case("small_positive", 0.3, PLAIN);
        run_case("small_negative", -0.8, PLAIN);
        run_case("positive", 2.6, PLAIN);
        run_case("negative", -4.1, PLAIN);
        run_case("mid_positive", 7.45, PLAIN);
        run_case("mid_negative", -9.7, PLAIN);
        run_case("large_positive", 12.2, PLAIN);
        run_case("large_negative", -13.9, PLAIN);
        run_case("top_of_range", 15.3, PLAIN);
        run_case("bottom_of_range", -15.2, PLAIN);
        run_case("near_first_level", 0.45, PLAIN);
        for (int draw = 0; draw < 24; draw++) begin
            // half a thousandth of a step keeps a draw off the decision levels
            level = ($unsigned($random(seed)) % 30000) / 1000.0 - 14.9995;
            run_case($sformatf("random_%0d", draw), level, PLAIN);
        end

        // end codes within the range and beyond it
        run_case("end_code_zero", 16.2, PLAIN);
        run_case("end_code_top", -15.3, PLAIN);
        run_case("beyond_positive", 16.7, PLAIN);
        run_case("beyond_negative", -15.8, PLAIN);
        run_case("far_positive", 45.0, PLAIN);
        run_case("far_negative", -45.0, PLAIN);

        // exactly on the decision levels of codes 16, 21 and 5, with the signal input at vthr
        run_case("level_code_16", 0.5, PLAIN, VTHR);
        run_case("level_code_21", -4.5, PLAIN, VTHR);
        run_case("level_code_5", 11.5, PLAIN, VTHR);

        // start-up order and interruptions
        run_case("bias_late", -3.3, LATE_BIAS);
        run_case("bias_drop", 5.8, BIAS_DROP);
        run_case("bias_drop_negative", -11.6, BIAS_DROP);
        run_case("reset_during_search", -7.2, RESET_DURING);
        run_case("strobe_during_search", 2.2, STROBE_DURING);
        run_case("bias_drop_after_search", -1.7, BIAS_DROP_AFTER);

        $display("%0d cases", cases);
        $display("failures = %0d", failures);
        // a case that never held a code counts at the bound, so the figure fails without voiding the run
        if (unmeasured) clocks_most = HOLD_BOUND;
        $display("clocks = %0d", clocks_most);
        $finish;
    end

endmodule
