`timescale 1ns / 1ps

// saturation comparator with its trim, as seen by the calibration logic
module comparator_model #(
    parameter real STEP = 1.953125e-3,
    parameter real RESOLVE_NS = 40.0,
    parameter real CLOCK_NS = 100.0,
    parameter real GATE_NS = 20.0
) (
    input  logic       cmp,
    input  logic       cal,
    input  logic [4:0] trim,
    input  logic       spare,
    input  logic       biased,
    input  real        signal,
    input  real        vthr,
    input  real        offset,
    output logic       gain
);

    int strobes = 0;
    int violations = 0;
    realtime fell = -1.0e9;
    realtime rose = 0.0;
    realtime trim_changed = -1.0e9;
    realtime cal_changed = -1.0e9;

    // the signal gate behind its resistor and capacitor, which cal switches between the signal and vthr
    real gate_start = 0.0;
    real gate_target = 0.0;
    realtime gate_moved = 0.0;

    function automatic real gate_level();
        return gate_target + (gate_start - gate_target) * $exp(-($realtime - gate_moved) / GATE_NS);
    endfunction

    always @(cal or signal or vthr) begin
        gate_start = gate_level();
        gate_target = cal === 1'b1 ? vthr : signal;
        gate_moved = $realtime;
    end

    // input referred to vthr at which gain turns 1
    function automatic real threshold(input logic [4:0] code, input logic half);
        return offset + STEP * ($itor(code) - 16.0) - STEP / 2.0 * (half ? 1.0 : 0.0);
    endfunction

    initial gain = 1'bx;

    always @(trim or spare) begin
        trim_changed = $realtime;
        if (cmp === 1'b1) begin
            violations++;
            $display("%t model: trim or spare changed during a strobe", $realtime);
        end
    end

    always @(cal) cal_changed = $realtime;

    always @(negedge cmp) begin
        fell = $realtime;
        if ($realtime - rose < RESOLVE_NS) begin
            violations++;
            gain = 1'bx;
            $display("%t model: strobe of %0.1f ns ended before the latch resolved", $realtime, $realtime - rose);
        end
    end

    // the latch needs one clock of reset, and the trim one clock of settling. The pair takes the
    // input as the strobe rises.
    always @(posedge cmp) begin
        real sampled;
        rose = $realtime;
        sampled = gate_level() - vthr;
        strobes++;
        if ($realtime - fell < CLOCK_NS) begin
            violations++;
            $display("%t model: strobe low for %0.1f ns only", $realtime, $realtime - fell);
        end
        if ($realtime - trim_changed < CLOCK_NS || $realtime - cal_changed < CLOCK_NS) begin
            violations++;
            $display("%t model: strobe within a clock of a trim or cal change", $realtime);
        end
        #(RESOLVE_NS);
        if (cmp === 1'b1) begin
            // an unbiased latch decides nothing useful
            if (biased !== 1'b1) gain = 1'b1;
            else if ($isunknown(trim) || $isunknown(spare)) gain = 1'bx;
            else if (cal !== 1'b0 && cal !== 1'b1) gain = 1'bx;
            else gain = sampled > threshold(trim, spare);
        end
    end

endmodule
