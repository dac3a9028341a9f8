// Vref training: sweeps all 128 DAC codes, sums the PRBS errors of the eight checkers over a
// fixed number of words at each code, and settles on the centre of the widest run of codes
// with no error. A sweep in which no code passes ends in fail.
module vref_train #(
    parameter int SETTLE = 8,
    parameter int WORDS  = 32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [39:0] lane_errors,
    input  logic [7:0]  lane_valid,
    output logic [6:0]  code,
    output logic        resync,
    output logic        done,
    output logic        fail
);

    typedef enum logic [2:0] {
        IDLE,
        SETTLING,
        COUNTING,
        NEXT,
        CENTRE,
        PASSED,
        FAILED
    } state_t;

    state_t     state;
    logic [5:0]  count;
    logic [15:0] code_errors;
    logic [6:0]  run_start;
    logic [7:0]  run_length;
    logic [6:0]  best_start;
    logic [7:0]  best_length;
    logic [8:0]  word_sum;
    logic [6:0]  centre;

    always_comb begin
        word_sum = 9'd0;
        for (int lane = 0; lane < 8; lane++) begin
            if (lane_valid[lane]) begin
                word_sum = word_sum + {4'd0, lane_errors[5 * lane +: 5]};
            end
        end
    end

    assign centre = best_start + best_length[7:1] - {6'd0, ~best_length[0]};
    assign resync = (state == SETTLING) && (count == 6'(SETTLE - 1));
    assign done = (state == PASSED);
    assign fail = (state == FAILED);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            code        <= 7'd0;
            count       <= 6'd0;
            code_errors <= 16'd0;
            run_start   <= 7'd0;
            run_length  <= 8'd0;
            best_start  <= 7'd0;
            best_length <= 8'd0;
        end else if (!enable) begin
            state <= IDLE;
        end else begin
            case (state)
                IDLE: begin
                    state       <= SETTLING;
                    code        <= 7'd0;
                    count       <= 6'd0;
                    run_length  <= 8'd0;
                    best_length <= 8'd0;
                    best_start  <= 7'd0;
                end

                SETTLING: begin
                    count <= count + 6'd1;
                    if (resync) begin
                        state       <= COUNTING;
                        count       <= 6'd0;
                        code_errors <= 16'd0;
                    end
                end

                COUNTING: begin
                    if (lane_valid != 8'd0) begin
                        count <= count + 6'd1;
                        if (code_errors > 16'hFFFF - 16'd255) begin
                            code_errors <= 16'hFFFF;
                        end else begin
                            code_errors <= code_errors + {7'd0, word_sum};
                        end
                        if (count == 6'(WORDS - 1)) begin
                            state <= NEXT;
                        end
                    end
                end

                NEXT: begin
                    // window bookkeeping for the code just counted
                    if (code_errors == 16'd0) begin
                        if (run_length == 8'd0) begin
                            run_start <= code;
                        end
                        run_length <= run_length + 8'd1;
                        if (run_length + 8'd1 > best_length) begin
                            best_length <= run_length + 8'd1;
                            best_start  <= (run_length == 8'd0) ? code : run_start;
                        end
                    end else begin
                        run_length <= 8'd0;
                    end

                    if (code == 7'd127) begin
                        state <= CENTRE;
                    end else begin
                        state <= SETTLING;
                        code  <= code + 7'd1;
                        count <= 6'd0;
                    end
                end

                CENTRE: begin
                    if (best_length == 8'd0) begin
                        state <= FAILED;
                    end else begin
                        state <= PASSED;
                        code  <= centre[6:0];
                    end
                end

                default: begin
                end
            endcase
        end
    end

endmodule
