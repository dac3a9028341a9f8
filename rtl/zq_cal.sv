// ZQ calibration on the ZQ leg and its replica: pull-down code against the external 240 ohm,
// then the replica pull-up against a replica pull-down at the found code. Each phase is a 6-bit
// successive approximation, after which the last weak code and the next one are measured again;
// the stronger code stands only if the comparator changes side between them. Any other outcome
// (open or shorted resistor, no crossing) restarts the phase until the caller's time-out.
module zq_cal #(
    parameter int SETTLE = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       restart,
    input  logic       result,
    output logic       phase,
    output logic       zq_clk,
    output logic [5:0] pd_code,
    output logic [5:0] pu_code,
    output logic       done
);

    typedef enum logic [1:0] {
        IDLE,
        LOAD,
        MEASURE,
        FINISHED
    } state_t;

    typedef enum logic [1:0] {
        SEARCH,
        CHECK_WEAK,
        CHECK_STRONG
    } step_t;

    // code change to decision: SETTLE cycles, one with zq_clk high, two flops
    localparam int DECIDE = SETTLE + 2;

    state_t     state;
    step_t      step;
    logic [5:0] code;
    logic [4:0] count;
    logic [2:0] bit_index;
    logic [5:0] base;
    logic       too_weak;
    logic [5:0] taken;

    // pull-down: above VDDQ/2 means too weak; pull-up: below VDDQ/2 means too weak
    assign too_weak = phase ? !result : result;
    assign taken = too_weak ? code : base;
    assign done = (state == FINISHED);

    task automatic start_search();
        step      <= SEARCH;
        base      <= 6'd0;
        bit_index <= 3'd5;
        code      <= 6'd32;
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            step      <= SEARCH;
            phase     <= 1'b0;
            zq_clk    <= 1'b0;
            code      <= 6'd0;
            count     <= 5'd0;
            bit_index <= 3'd5;
            base      <= 6'd0;
            pd_code   <= 6'd38;
            pu_code   <= 6'd38;
        end else if (!enable || restart) begin
            state  <= IDLE;
            phase  <= 1'b0;
            zq_clk <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state <= LOAD;
                    phase <= 1'b0;
                    start_search();
                end

                LOAD: begin
                    state <= MEASURE;
                    count <= 5'd0;
                    if (phase) pu_code <= code; else pd_code <= code;
                end

                MEASURE: begin
                    count  <= count + 5'd1;
                    zq_clk <= (count == 5'(SETTLE - 1));
                    if (count == 5'(DECIDE)) begin
                        state <= LOAD;
                        case (step)
                            SEARCH: begin
                                base <= taken;
                                if (bit_index != 3'd0) begin
                                    bit_index <= bit_index - 3'd1;
                                    code      <= taken | (6'd1 << (bit_index - 3'd1));
                                end else if (taken == 6'd63) begin
                                    // nothing stronger to cross into
                                    start_search();
                                end else begin
                                    step <= CHECK_WEAK;
                                    code <= taken;
                                end
                            end

                            CHECK_WEAK: begin
                                if (too_weak) begin
                                    step <= CHECK_STRONG;
                                    code <= base + 6'd1;
                                end else begin
                                    start_search();
                                end
                            end

                            default: begin
                                if (too_weak) begin
                                    start_search();
                                end else if (!phase) begin
                                    // pull-down stands: start the pull-up phase
                                    phase <= 1'b1;
                                    start_search();
                                end else begin
                                    state <= FINISHED;
                                end
                            end
                        endcase
                    end
                end

                default: begin
                    zq_clk <= 1'b0;
                end
            endcase
        end
    end

endmodule
