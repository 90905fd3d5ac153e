// start-up trim search of the saturation comparator
module cal_logic #(
    parameter int SETTLE_CLOCKS = 10,
    parameter int CAL_LEAD = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bias_ok,
    input  logic       gain,
    input  logic       cmp_in,
    output logic       cmp,
    output logic       cal,
    output logic [4:0] trim,
    output logic       spare,
    output logic       trim_limit
);

    localparam logic [4:0] MID_CODE = 5'd16;
    localparam int SETTLE_WIDTH = $clog2(SETTLE_CLOCKS + 1);
    localparam logic [SETTLE_WIDTH-1:0] SETTLE_LAST = SETTLE_WIDTH'(SETTLE_CLOCKS - 1);

    // phase of a bit, counted down: strobe up at 3, down at 2, decision at 0.
    // Values above 3 only delay the first strobe after cal rises.
    localparam logic [2:0] STROBE_ON = 3'd3;
    localparam logic [2:0] STROBE_OFF = 3'd2;
    localparam logic [2:0] DECIDE = 3'd0;
    localparam logic [2:0] FIRST_PHASE = 3'(3 + CAL_LEAD);

    typedef enum logic [1:0] {
        WAIT,
        SETTLE,
        SEARCH,
        DONE
    } state_t;

    state_t state;
    logic [SETTLE_WIDTH-1:0] settle_count;
    logic [2:0] phase;
    logic [2:0] bit_index;
    logic strobe;
    logic [4:0] kept;

    // reset asserted at once, released on a clock edge
    logic [1:0] reset_sync;
    logic reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset_n = reset_sync[1];

    // asynchronous inputs
    logic [1:0] bias_sync;
    logic [1:0] gain_sync;
    logic biased;
    logic above;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            bias_sync <= 2'b00;
            gain_sync <= 2'b00;
        end else begin
            bias_sync <= {bias_sync[0], bias_ok};
            gain_sync <= {gain_sync[0], gain};
        end
    end
    assign biased = bias_sync[1];
    assign above = gain_sync[1];

    // the decided bit, and the next bit on trial
    always_comb begin
        kept = trim;
        kept[bit_index] = above;
        if (bit_index != 3'd0) kept[bit_index - 3'd1] = 1'b1;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= WAIT;
            settle_count <= '0;
            phase <= '0;
            bit_index <= '0;
            strobe <= 1'b0;
            cal <= 1'b0;
            spare <= 1'b0;
            trim <= MID_CODE;
            trim_limit <= 1'b0;
        end else if (!biased && state != DONE) begin
            // a search that lost its bias starts again
            state <= WAIT;
            strobe <= 1'b0;
            cal <= 1'b0;
            spare <= 1'b0;
            trim <= MID_CODE;
        end else begin
            case (state)
                WAIT: begin
                    state <= SETTLE;
                    settle_count <= SETTLE_LAST;
                end

                SETTLE: begin
                    if (settle_count == 0) begin
                        state <= SEARCH;
                        cal <= 1'b1;
                        spare <= 1'b1;
                        trim <= MID_CODE;
                        bit_index <= 3'd4;
                        phase <= FIRST_PHASE;
                    end else begin
                        settle_count <= settle_count - 1'b1;
                    end
                end

                SEARCH: begin
                    if (phase == STROBE_ON) strobe <= 1'b1;
                    if (phase == STROBE_OFF) strobe <= 1'b0;
                    if (phase == DECIDE) begin
                        trim <= kept;
                        phase <= STROBE_ON;
                        bit_index <= bit_index - 3'd1;
                        if (bit_index == 3'd0) begin
                            state <= DONE;
                            cal <= 1'b0;
                            spare <= 1'b0;
                            trim_limit <= kept == 5'd0 || kept == 5'd31;
                        end
                    end else begin
                        phase <= phase - 3'd1;
                    end
                end

                default: ;
            endcase
        end
    end

    // the timing generator's strobe passes while the search is not running
    assign cmp = cal ? strobe : cmp_in;

endmodule
