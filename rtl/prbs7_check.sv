// PRBS7 checker for one DQ.
// After a resync the first word that holds a non-zero PRBS7 state seeds the checker, and from
// then on every word is compared with the prediction. The result of each word is the count of
// wrong bits plus one when the word is constant (all 0 or all 1), so a stuck stream or a stopped
// strobe never reads as error-free. The seed word itself is checked against the PRBS7 recurrence.
module prbs7_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        resync,
    input  logic [15:0] word,
    output logic [4:0]  errors,
    output logic        valid
);

    logic        locked;
    logic [6:0]  state;
    logic [6:0]  next_state;
    logic [15:0] expected;
    logic [6:0]  seed;
    logic [15:0] recurrence;
    logic [15:0] wrong;
    logic        constant;
    logic [4:0]  count;

    prbs7_step u_step (
        .state      (state),
        .word       (expected),
        .next_state (next_state)
    );

    // newest bit (word bit 15) goes to state bit 0
    assign seed = {word[9], word[10], word[11], word[12], word[13], word[14], word[15]};

    // unlocked: bits 7 to 15 against the recurrence b[n] = b[n-7] ^ b[n-6]
    assign recurrence = {word[15:7] ^ word[8:0] ^ word[9:1], 7'd0};

    assign wrong = locked ? (word ^ expected) : recurrence;
    assign constant = (word == 16'h0000) || (word == 16'hFFFF);
    assign count = 5'($countones(wrong)) + {4'd0, constant};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            locked <= 1'b0;
            state  <= 7'd0;
            errors <= 5'd0;
            valid  <= 1'b0;
        end else if (resync) begin
            locked <= 1'b0;
            errors <= 5'd0;
            valid  <= 1'b0;
        end else if (enable) begin
            errors <= count;
            valid  <= 1'b1;
            if (locked) begin
                state <= next_state;
            end else if (!constant && seed != 7'd0) begin
                locked <= 1'b1;
                state  <= seed;
            end
        end else begin
            valid <= 1'b0;
        end
    end

endmodule
