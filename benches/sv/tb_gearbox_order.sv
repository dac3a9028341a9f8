// Bit order of the gearboxes against the lane bench's stimulus: one tx_gearbox lane fed with
// the words of tx_words.mem, its inputs read as the serializer takes them (d0 and d1 on every
// ck400 rising edge from the second one after word 0 is launched, d2 and d3 on the falling edge
// after it), and rx_gearbox fed with slicer decisions from q_rise.mem and q_fall.mem (bit k of a
// line is DQ k), its words printed as the clk side takes them
`timescale 1ns / 1ps
module tb_gearbox_order;

    localparam int MAX_WORDS = 256;
    localparam int MAX_PAIRS = 2048;
    localparam real CLOCK_TO_Q = 0.4;

    logic         clk = 1'b0;
    logic         ck400 = 1'b1;
    logic         rst_n = 1'b1;
    logic         dqs = 1'b0;
    logic [15:0]  tx_word = '0;
    logic [3:0]   d;
    logic [1:0]   low_pair;
    logic         low_taken = 1'b0;
    int           skip = 0;
    logic [7:0]   q_rise = '0;
    logic [7:0]   q_fall = '0;
    logic [127:0] rx_words;

    logic [15:0]  word_table [MAX_WORDS];
    logic [7:0]   rise_table [MAX_PAIRS];
    logic [7:0]   fall_table [MAX_PAIRS];
    int           word_count;
    int           pair_count;
    int           next_word = 0;
    int           nibble = -1;
    int           pair = 0;
    int           taken = 0;

    always #5 clk = ~clk;
    always #1.25 ck400 = ~ck400;

    tx_gearbox #(
        .LANES (1)
    ) u_tx (
        .clk   (clk),
        .ck400 (ck400),
        .rst_n (rst_n),
        .words (tx_word),
        .d     (d)
    );

    rx_gearbox u_rx (
        .dqs    (dqs),
        .q_rise (q_rise),
        .q_fall (q_fall),
        .clk    (clk),
        .rst_n  (rst_n),
        .words  (rx_words)
    );

    // words launched from a clk flop, as byte_ctrl does
    always @(posedge clk) begin
        if (rst_n && next_word < word_count) begin
            tx_word <= word_table[next_word];
            if (next_word == 0) begin
                nibble <= 0;
                skip <= 1;
            end
            next_word <= next_word + 1;
        end
    end

    // nibble 0's d0 and d1 leave on the falling edge after the first ck400 rising edge of its word
    always @(posedge ck400) begin
        if (skip > 0) begin
            skip <= skip - 1;
        end else if (nibble >= 0 && nibble < 4 * word_count) begin
            low_pair <= d[1:0];
            low_taken <= 1'b1;
        end
    end

    always @(negedge ck400) begin
        if (low_taken) begin
            $display("nibble %0d %h", nibble, {d[3:2], low_pair});
            nibble <= nibble + 1;
            low_taken <= 1'b0;
        end
    end

    // slicers: the rise decision of pair m on the rising edge, the fall decision on the falling
    always @(posedge dqs) begin
        if (pair < pair_count) q_rise <= #(CLOCK_TO_Q) rise_table[pair];
    end

    always @(negedge dqs) begin
        if (pair < pair_count) q_fall <= #(CLOCK_TO_Q) fall_table[pair];
        pair <= pair + 1;
    end

    // words as the read side takes them
    always @(posedge clk) begin
        if (u_rx.take) begin
            #1;
            for (int lane = 0; lane < 8; lane++) begin
                $display("rx_word %0d %0d %h", lane, taken, rx_words[16 * lane +: 16]);
            end
            taken++;
        end
    end

    initial begin
        if (!$value$plusargs("words=%d", word_count) || !$value$plusargs("pairs=%d", pair_count)) begin
            $display("error no +words or +pairs");
            $finish(0);
        end
        $readmemh("tx_words.mem", word_table, 0, word_count - 1);
        $readmemh("q_rise.mem", rise_table, 0, pair_count - 1);
        $readmemh("q_fall.mem", fall_table, 0, pair_count - 1);
        // the dqs domain resets only on an edge of rst_n while the strobe is stopped
        #1 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        #3.1;
        while (pair < pair_count) #0.625 dqs = ~dqs;
        dqs = 1'b0;
        repeat (8) @(posedge clk);
        wait (nibble >= 4 * word_count);
        $display("end %0d", taken);
        $finish(0);
    end

endmodule
