// Transmit gearbox: every 100 MHz word leaves as four nibbles, one per ck400 period, on the
// inputs of its lane's serializer (bits 4n to 4n+3 of the word on d0 to d3 in the n-th period).
// A toggle flop on clk marks each word, and the ck400 domain times it in and keeps a two-bit
// phase that picks the nibble into a register on the ck400 rising edge, a whole ck400 period
// after the clk edge that launched the word. The serializer takes d0 and d1 at the ck400 rising
// edge and d2 and d3 at the falling edge, so each pair is launched half a period ahead of its own
// edge: d0 and d1 from flops on the falling edge, d2 and d3 of the same nibble on the rising edge
// after it.
module tx_gearbox #(
    parameter int               LANES      = 10,
    parameter logic [LANES-1:0] RESET_HIGH = '0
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
    logic [4*LANES-1:0] nibble;
    logic [2*LANES-1:0] lower;
    logic [2*LANES-1:0] upper;
    logic [2*LANES-1:0] upper_out;
    logic [4*LANES-1:0] reset_nibbles;
    logic [2*LANES-1:0] reset_pairs;

    // lanes marked in RESET_HIGH send ones in reset, as their idle word does
    for (genvar lane = 0; lane < LANES; lane++) begin : g_reset
        assign reset_nibbles[4 * lane +: 4] = {4{RESET_HIGH[lane]}};
        assign reset_pairs[2 * lane +: 2] = {2{RESET_HIGH[lane]}};
    end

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

    // nibble select, a whole ck400 period from the clk flops
    always_ff @(posedge ck400 or negedge rst_n) begin
        if (!rst_n) begin
            toggle_seen <= 1'b0;
            phase       <= 2'd0;
            nibble      <= reset_nibbles;
        end else begin
            toggle_seen <= word_toggle;
            phase       <= select + 2'd1;
            for (int lane = 0; lane < LANES; lane++) begin
                nibble[4 * lane +: 4] <= words[16 * lane + 4 * select +: 4];
            end
        end
    end

    // d0 and d1 launch, with a held copy of d2 and d3
    always_ff @(negedge ck400 or negedge rst_n) begin
        if (!rst_n) begin
            lower <= reset_pairs;
            upper <= reset_pairs;
        end else begin
            for (int lane = 0; lane < LANES; lane++) begin
                lower[2 * lane +: 2] <= nibble[4 * lane +: 2];
                upper[2 * lane +: 2] <= nibble[4 * lane + 2 +: 2];
            end
        end
    end

    // d2 and d3 half a period later, so they change in the middle of the serializer's high phase
    always_ff @(posedge ck400 or negedge rst_n) begin
        if (!rst_n) begin
            upper_out <= reset_pairs;
        end else begin
            upper_out <= upper;
        end
    end

    for (genvar lane = 0; lane < LANES; lane++) begin : g_lane
        assign d[4 * lane +: 4] = {upper_out[2 * lane +: 2], lower[2 * lane +: 2]};
    end

endmodule
