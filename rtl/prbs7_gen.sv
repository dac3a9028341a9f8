// PRBS7 word generator for one DQ
module prbs7_gen #(
    parameter logic [6:0] SEED = 7'h7F
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    output logic [15:0] word
);

    logic [6:0]  state;
    logic [6:0]  next_state;
    logic [15:0] next_word;

    prbs7_step u_step (
        .state      (state),
        .word       (next_word),
        .next_state (next_state)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= SEED;
            word  <= '0;
        end else if (enable) begin
            state <= next_state;
            word  <= next_word;
        end else begin
            word <= '0;
        end
    end

endmodule
