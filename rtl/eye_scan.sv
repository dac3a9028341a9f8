// Two-dimensional eye scan on demand. It walks Vref codes from 0 in steps of vref_step and, at
// each, trim codes from 0 in steps of trim_step, and counts the DQ words with one or more errors
// over the byte at every point. Each result waits in the register port until software reads it,
// and at the end the codes from before the scan return and the checkers reseed.
module eye_scan #(
    parameter int SETTLE = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        allowed,
    input  logic        start,
    input  logic [6:0]  vref_step,
    input  logic [7:0]  trim_step,
    input  logic [7:0]  words,
    input  logic [6:0]  vref_live,
    input  logic [7:0]  trim_live,
    input  logic        taken,
    input  logic [39:0] lane_errors,
    input  logic [7:0]  lane_valid,
    output logic        active,
    output logic [6:0]  vref_code,
    output logic [7:0]  trim_code,
    output logic        resync,
    output logic        result_valid,
    output logic [15:0] result_count,
    output logic [6:0]  result_vref,
    output logic [7:0]  result_trim,
    output logic        finished
);

    typedef enum logic [2:0] {
        IDLE,
        SETTLING,
        COUNTING,
        PRESENT,
        RESTORE,
        ABORT
    } state_t;

    state_t      state;
    logic [5:0]  settle_count;
    logic [7:0]  word_count;
    logic [7:0]  word_target;
    logic [6:0]  vref_stride;
    logic [7:0]  trim_stride;
    logic [6:0]  saved_vref;
    logic [7:0]  saved_trim;
    logic [3:0]  bad_words;
    logic [7:0]  next_vref;
    logic [8:0]  next_trim;
    logic        settled;

    always_comb begin
        bad_words = 4'd0;
        for (int lane = 0; lane < 8; lane++) begin
            if (lane_valid[lane] && lane_errors[5 * lane +: 5] != 5'd0) begin
                bad_words = bad_words + 4'd1;
            end
        end
    end

    assign next_vref = {1'b0, vref_code} + {1'b0, vref_stride};
    assign next_trim = {1'b0, trim_code} + {1'b0, trim_stride};
    assign settled = settle_count == 6'(SETTLE - 1);
    assign resync = (state == SETTLING || state == RESTORE) && settled;
    assign active = (state != IDLE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            settle_count <= 6'd0;
            word_count   <= 8'd0;
            word_target  <= 8'd1;
            vref_stride  <= 7'd1;
            trim_stride  <= 8'd1;
            saved_vref   <= 7'd0;
            saved_trim   <= 8'd0;
            vref_code    <= 7'd0;
            trim_code    <= 8'd0;
            result_valid <= 1'b0;
            result_count <= 16'd0;
            result_vref  <= 7'd0;
            result_trim  <= 8'd0;
            finished     <= 1'b0;
        end else if (!allowed) begin
            // A setting change or a start ends a running scan. The codes from before it come
            // back for one cycle, so that timing training keeps the trained code if it fails.
            result_valid <= 1'b0;
            if (state == IDLE || state == ABORT) begin
                state <= IDLE;
            end else begin
                state     <= ABORT;
                vref_code <= saved_vref;
                trim_code <= saved_trim;
            end
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        state        <= SETTLING;
                        settle_count <= 6'd0;
                        finished     <= 1'b0;
                        result_valid <= 1'b0;
                        word_target  <= (words == 8'd0) ? 8'd1 : words;
                        vref_stride  <= (vref_step == 7'd0) ? 7'd1 : vref_step;
                        trim_stride  <= (trim_step == 8'd0) ? 8'd1 : trim_step;
                        saved_vref   <= vref_live;
                        saved_trim   <= trim_live;
                        vref_code    <= 7'd0;
                        trim_code    <= 8'd0;
                    end
                end

                SETTLING: begin
                    settle_count <= settle_count + 6'd1;
                    if (settled) begin
                        state        <= COUNTING;
                        word_count   <= 8'd0;
                        result_count <= 16'd0;
                    end
                end

                COUNTING: begin
                    if (lane_valid != 8'd0) begin
                        word_count   <= word_count + 8'd1;
                        result_count <= result_count + {12'd0, bad_words};
                        if (word_count == word_target - 8'd1) begin
                            state        <= PRESENT;
                            result_valid <= 1'b1;
                            result_vref  <= vref_code;
                            result_trim  <= trim_code;
                        end
                    end
                end

                PRESENT: begin
                    if (taken) begin
                        result_valid <= 1'b0;
                        settle_count <= 6'd0;
                        if (!next_trim[8]) begin
                            state     <= SETTLING;
                            trim_code <= next_trim[7:0];
                        end else if (!next_vref[7]) begin
                            state     <= SETTLING;
                            trim_code <= 8'd0;
                            vref_code <= next_vref[6:0];
                        end else begin
                            state     <= RESTORE;
                            vref_code <= saved_vref;
                            trim_code <= saved_trim;
                        end
                    end
                end

                RESTORE: begin
                    settle_count <= settle_count + 6'd1;
                    if (settled) begin
                        state    <= IDLE;
                        finished <= 1'b1;
                    end
                end

                default: begin
                    state <= IDLE;
                end
            endcase
        end
    end

endmodule
