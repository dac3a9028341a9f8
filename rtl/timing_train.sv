// Strobe delay training: sweeps the 256 trim codes at the trained Vref and counts each DQ's PRBS
// errors over a fixed number of words at every code. A code fails for the byte when any DQ fails,
// and the byte's code goes to the centre of the widest passing window between two of its failing
// zones, or back to the code from before training when it has fewer than two. Each DQ's own
// centre is kept for software, and a checking pass at the final code reseeds the checkers.
module timing_train #(
    parameter int SETTLE = 8,
    parameter int WORDS  = 32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [7:0]  kept,
    input  logic [39:0] lane_errors,
    input  logic [7:0]  lane_valid,
    output logic [7:0]  code,
    output logic        resync,
    output logic        done,
    output logic        error,
    output logic [63:0] centres,
    output logic [7:0]  no_window,
    output logic [3:0]  zones,
    output logic [7:0]  width
);

    typedef enum logic [2:0] {
        IDLE,
        SETTLING,
        COUNTING,
        NEXT,
        CENTRE,
        CHECKED,
        FINISHED
    } state_t;

    // trackers 0 to 7 follow the DQs, tracker 8 the byte
    localparam int TRACKERS = 9;
    localparam int BYTE = 8;

    state_t      state;
    logic        checking;
    logic [5:0]  count;
    logic [7:0]  kept_code;
    logic [15:0] code_errors;
    logic [8:0]  word_sum;
    logic [7:0]  dq_failed;
    logic [8:0]  failed;
    logic        found;

    logic [TRACKERS-1:0] seen;
    logic [TRACKERS-1:0] in_zone;
    logic [7:0]          last_fail [TRACKERS];
    logic [7:0]          best_start [TRACKERS];
    logic [7:0]          best_length [TRACKERS];
    logic [7:0]          centre [TRACKERS];

    always_comb begin
        word_sum = 9'd0;
        for (int lane = 0; lane < 8; lane++) begin
            if (lane_valid[lane]) begin
                word_sum = word_sum + {4'd0, lane_errors[5 * lane +: 5]};
            end
        end
    end

    assign failed = {|dq_failed, dq_failed};

    always_comb begin
        for (int index = 0; index < TRACKERS; index++) begin
            centre[index] = best_start[index] + ((best_length[index] - 8'd1) >> 1);
        end
    end

    for (genvar lane = 0; lane < 8; lane++) begin : g_centre
        assign centres[8 * lane +: 8] = no_window[lane] ? 8'd0 : centre[lane];
        assign no_window[lane] = best_length[lane] == 8'd0;
    end

    assign found = best_length[BYTE] != 8'd0;
    assign width = best_length[BYTE];
    assign resync = (state == SETTLING) && (count == 6'(SETTLE - 1));
    assign done = (state == FINISHED);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            checking    <= 1'b0;
            count       <= 6'd0;
            code        <= 8'd0;
            kept_code   <= 8'd0;
            code_errors <= 16'd0;
            dq_failed   <= 8'd0;
            zones       <= 4'd0;
            error       <= 1'b0;
            seen        <= '0;
            in_zone     <= '0;
            for (int index = 0; index < TRACKERS; index++) begin
                last_fail[index]   <= 8'd0;
                best_start[index]  <= 8'd0;
                best_length[index] <= 8'd0;
            end
        end else if (!enable) begin
            // follow the live code, so that the first enabled cycle changes nothing
            state <= IDLE;
            code  <= kept;
        end else begin
            case (state)
                IDLE: begin
                    state     <= SETTLING;
                    checking  <= 1'b0;
                    count     <= 6'd0;
                    code      <= 8'd0;
                    kept_code <= kept;
                    zones     <= 4'd0;
                    error     <= 1'b0;
                    seen      <= '0;
                    in_zone   <= '0;
                    for (int index = 0; index < TRACKERS; index++) begin
                        best_start[index]  <= 8'd0;
                        best_length[index] <= 8'd0;
                    end
                end

                SETTLING: begin
                    count <= count + 6'd1;
                    if (resync) begin
                        state       <= COUNTING;
                        count       <= 6'd0;
                        code_errors <= 16'd0;
                        dq_failed   <= 8'd0;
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
                        for (int lane = 0; lane < 8; lane++) begin
                            if (lane_valid[lane] && lane_errors[5 * lane +: 5] != 5'd0) begin
                                dq_failed[lane] <= 1'b1;
                            end
                        end
                        if (count == 6'(WORDS - 1) && checking) begin
                            state <= CHECKED;
                        end else if (count == 6'(WORDS - 1)) begin
                            state <= NEXT;
                        end
                    end
                end

                // A failing code that follows a passing one closes the window since the last
                // zone, if there was a zone before it.
                NEXT: begin
                    for (int index = 0; index < TRACKERS; index++) begin
                        if (failed[index]) begin
                            if (seen[index] && !in_zone[index]
                                    && code - last_fail[index] - 8'd1 > best_length[index]) begin
                                best_start[index]  <= last_fail[index] + 8'd1;
                                best_length[index] <= code - last_fail[index] - 8'd1;
                            end
                            seen[index]      <= 1'b1;
                            in_zone[index]   <= 1'b1;
                            last_fail[index] <= code;
                        end else begin
                            in_zone[index] <= 1'b0;
                        end
                    end
                    if (failed[BYTE] && !in_zone[BYTE] && zones != 4'hF) begin
                        zones <= zones + 4'd1;
                    end

                    if (code == 8'd255) begin
                        state <= CENTRE;
                    end else begin
                        state <= SETTLING;
                        code  <= code + 8'd1;
                        count <= 6'd0;
                    end
                end

                CENTRE: begin
                    state    <= SETTLING;
                    checking <= 1'b1;
                    code     <= found ? centre[BYTE] : kept_code;
                    count    <= 6'd0;
                end

                CHECKED: begin
                    state <= FINISHED;
                    error <= !found || code_errors != 16'd0;
                end

                default: begin
                end
            endcase
        end
    end

endmodule
