// Vref training: sweeps all 128 DAC codes, sums the PRBS errors of the eight checkers over a
// fixed number of words at each code, and settles on the centre of the widest run of codes with
// no error. A run may bridge one failing code whose neighbours both pass, and the centre never
// lands on that code. Training ends with one checking pass at the chosen code, which must be
// error-free; a sweep in which no code passes, or a failed checking pass, ends in fail.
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
        CHECKED,
        PASSED,
        FAILED
    } state_t;

    state_t      state;
    logic        checking;
    logic [5:0]  count;
    logic [15:0] code_errors;
    logic [8:0]  word_sum;

    // runs of passing codes
    logic        run_active;
    logic        hole_pending;
    logic [6:0]  run_start;
    logic [6:0]  run_hole;
    logic        run_hole_valid;
    logic [6:0]  best_start;
    logic [7:0]  best_length;
    logic [6:0]  best_hole;
    logic        best_hole_valid;
    logic [6:0]  new_start;
    logic [6:0]  new_hole;
    logic        new_hole_valid;
    logic [7:0]  new_length;
    logic [6:0]  middle;
    logic [6:0]  centre;

    always_comb begin
        word_sum = 9'd0;
        for (int lane = 0; lane < 8; lane++) begin
            if (lane_valid[lane]) begin
                word_sum = word_sum + {4'd0, lane_errors[5 * lane +: 5]};
            end
        end
    end

    // The run that a passing code extends. A failed code between two passing ones becomes the
    // run's hole; a second hole restarts the run just after the first, so that a run never
    // reaches more than two codes into a ragged edge of the eye.
    always_comb begin
        new_start      = run_start;
        new_hole       = run_hole;
        new_hole_valid = run_hole_valid;
        if (!run_active) begin
            new_start      = code;
            new_hole_valid = 1'b0;
        end else if (hole_pending) begin
            if (run_hole_valid) begin
                new_start = run_hole + 7'd1;
            end
            new_hole       = code - 7'd1;
            new_hole_valid = 1'b1;
        end
        new_length = {1'b0, code} - {1'b0, new_start} + 8'd1;
    end

    assign middle = best_start + 7'((best_length - 8'd1) >> 1);
    assign centre = (best_hole_valid && middle == best_hole) ? middle + 7'd1 : middle;
    assign resync = (state == SETTLING) && (count == 6'(SETTLE - 1));
    assign done = (state == PASSED);
    assign fail = (state == FAILED);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= IDLE;
            checking        <= 1'b0;
            code            <= 7'd0;
            count           <= 6'd0;
            code_errors     <= 16'd0;
            run_active      <= 1'b0;
            hole_pending    <= 1'b0;
            run_start       <= 7'd0;
            run_hole        <= 7'd0;
            run_hole_valid  <= 1'b0;
            best_start      <= 7'd0;
            best_length     <= 8'd0;
            best_hole       <= 7'd0;
            best_hole_valid <= 1'b0;
        end else if (!enable) begin
            state <= IDLE;
        end else begin
            case (state)
                IDLE: begin
                    state           <= SETTLING;
                    checking        <= 1'b0;
                    code            <= 7'd0;
                    count           <= 6'd0;
                    run_active      <= 1'b0;
                    hole_pending    <= 1'b0;
                    best_length     <= 8'd0;
                    best_start      <= 7'd0;
                    best_hole_valid <= 1'b0;
                end

                // the checkers reseed once the new code has reached them through the gearbox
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
                        if (count == 6'(WORDS - 1) && checking) begin
                            state <= CHECKED;
                        end else if (count == 6'(WORDS - 1)) begin
                            state <= NEXT;
                        end
                    end
                end

                NEXT: begin
                    if (code_errors == 16'd0) begin
                        run_active     <= 1'b1;
                        hole_pending   <= 1'b0;
                        run_start      <= new_start;
                        run_hole       <= new_hole;
                        run_hole_valid <= new_hole_valid;
                        if (new_length > best_length) begin
                            best_start      <= new_start;
                            best_length     <= new_length;
                            best_hole       <= new_hole;
                            best_hole_valid <= new_hole_valid;
                        end
                    end else if (run_active && !hole_pending) begin
                        hole_pending <= 1'b1;
                    end else begin
                        run_active   <= 1'b0;
                        hole_pending <= 1'b0;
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
                        state    <= SETTLING;
                        checking <= 1'b1;
                        code     <= centre;
                        count    <= 6'd0;
                    end
                end

                CHECKED: begin
                    if (code_errors == 16'd0) begin
                        state <= PASSED;
                    end else begin
                        state <= FAILED;
                    end
                end

                default: begin
                end
            endcase
        end
    end

endmodule
