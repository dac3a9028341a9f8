// Transmit gearbox: every 100 MHz word leaves as four nibbles, one per ck400 period, on the
// inputs of its lane's serializer (bits 4n to 4n+3 of the word on d0 to d3 in the n-th period).
// A toggle flop on clk marks each word, the ck400 domain times it in and keeps a two-bit phase
// that picks the nibble, and flops on the ck400 falling edge launch all four inputs together.
// Nibble 0 is launched on the ck400 falling edge half a ck400 period (1.25 ns) after the clk
// edge that launched the word, so the words must come straight from clk flops.
module tx_gearbox #(
    parameter int LANES = 10
) (
    input  logic                clk,
    input  logic                ck400,
    input  logic                rst_n,
    input  logic [16*LANES-1:0] words,
    output logic [4*LANES-1:0]  d
);

    logic       word_toggle;
    logic       toggle_seen;
    logic       first;
    logic [1:0] phase;
    logic [1:0] select;

    // word marker
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word_toggle <= 1'b0;
        end else begin
            word_toggle <= ~word_toggle;
        end
    end

    // The clocks share one source and their rising edges coincide, so the marker is a timed
    // path into the ck400 domain, not a synchroniser. It differs from its last sample only in
    // the first ck400 period of a word, which picks nibble 0 straight away, so even the first
    // word after reset leaves in order.
    assign first = word_toggle != toggle_seen;
    assign select = first ? 2'd0 : phase;

    always_ff @(posedge ck400 or negedge rst_n) begin
        if (!rst_n) begin
            toggle_seen <= 1'b0;
            phase       <= 2'd0;
        end else begin
            toggle_seen <= word_toggle;
            phase       <= select + 2'd1;
        end
    end

    // nibble launch
    // The serializer latches d2 and d3 on the same falling edge that launches the next nibble,
    // so their hold there is this flop's clock-to-q against the serializer's clock delay.
    always_ff @(negedge ck400 or negedge rst_n) begin
        if (!rst_n) begin
            d <= '0;
        end else begin
            for (int lane = 0; lane < LANES; lane++) begin
                d[4 * lane +: 4] <= words[16 * lane + 4 * select +: 4];
            end
        end
    end

endmodule
