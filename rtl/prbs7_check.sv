// PRBS7 checker for one DQ. After a resync every non-constant word with a non-zero PRBS7 state
// is a candidate seed, and the checker locks only when the next word is exactly the one that seed
// predicts. Locked, it counts the wrong bits of every word and drops the lock after two words in a
// row with BAD_BITS or more wrong bits or a constant value. Unlocked, a word counts its failures
// of the recurrence and one more if it does not continue the word before it. A constant word
// (all 0 or all 1) counts one more in either state, so a stuck stream never reads error-free.
module prbs7_check #(
    parameter int BAD_BITS = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        resync,
    input  logic [15:0] word,
    output logic [4:0]  errors,
    output logic        valid
);

    logic        locked;
    logic        candidate;
    logic        bad_last;
    logic [6:0]  state;
    logic [6:0]  next_state;
    logic [15:0] expected;
    logic [6:0]  seed;
    logic [15:0] recurrence;
    logic [15:0] wrong;
    logic [4:0]  wrong_count;
    logic        constant;
    logic        seedable;
    logic        confirmed;
    logic        bad;
    logic        broken;
    logic [4:0]  count;

    prbs7_step u_step (
        .state      (state),
        .word       (expected),
        .next_state (next_state)
    );

    // newest bit (word bit 15) goes to state bit 0
    assign seed = {word[9], word[10], word[11], word[12], word[13], word[14], word[15]};

    // bits 7 to 15 against the recurrence b[n] = b[n-7] ^ b[n-6]
    assign recurrence = {word[15:7] ^ word[8:0] ^ word[9:1], 7'd0};

    assign constant = (word == 16'h0000) || (word == 16'hFFFF);
    assign seedable = !constant && seed != 7'd0;
    assign confirmed = candidate && word == expected;

    // one count serves both modes: prediction when locked, recurrence otherwise
    assign wrong = locked ? (word ^ expected) : recurrence;
    assign wrong_count = 5'($countones(wrong));
    assign bad = constant || wrong_count >= 5'(BAD_BITS);
    assign broken = !locked && candidate && !confirmed;
    assign count = wrong_count + {4'd0, constant} + {4'd0, broken};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            locked    <= 1'b0;
            candidate <= 1'b0;
            bad_last  <= 1'b0;
            state     <= 7'd0;
            errors    <= 5'd0;
            valid     <= 1'b0;
        end else if (resync) begin
            locked    <= 1'b0;
            candidate <= 1'b0;
            bad_last  <= 1'b0;
            errors    <= 5'd0;
            valid     <= 1'b0;
        end else if (enable) begin
            errors <= count;
            valid  <= 1'b1;
            if (locked && !(bad && bad_last)) begin
                state    <= next_state;
                bad_last <= bad;
            end else if (confirmed) begin
                locked    <= 1'b1;
                candidate <= 1'b0;
                state     <= next_state;
            end else begin
                // hunt: this word seeds the next candidate
                locked    <= 1'b0;
                bad_last  <= 1'b0;
                candidate <= seedable;
                state     <= seed;
            end
        end else begin
            valid <= 1'b0;
        end
    end

endmodule
