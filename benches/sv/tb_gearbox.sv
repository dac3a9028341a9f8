// Gearboxes end to end: tx_gearbox, a behavioural serializer, a line, slicers on a strobe sent
// with the data, and rx_gearbox. The line delay steps through phases that cover every sixteenth
// of a strobe period and the whole clk period. At each phase the words must come back equal (at
// one fixed pair alignment), in order, one a cycle, and a stopped strobe must leave words that
// prbs7_check flags.
`timescale 1ns / 1fs
module tb_gearbox;

    localparam int    PHASES = 16;
    localparam real   UI = 0.625;
    // step of 9/16 strobe period: all sixteen sixteenths of a period, 11.25 ns in all
    localparam real   PHASE_STEP = 1.25 * 9.0 / 16.0;
    localparam real   FIRST_DELAY = 1.0;
    localparam real   SERIALIZER_DELAY = 0.79;
    localparam real   STROBE_LAUNCH = UI / 2;
    localparam real   CLOCK_TO_Q = 0.55;
    localparam int    RUN = 170;
    localparam int    FIRST_COMPARED = 40;
    localparam int    ALIGN_WORDS = 4;
    localparam int    STOPPED = 40;
    localparam int    FLAG_FROM = 12;

    logic         clk = 1'b0;
    logic         ck400 = 1'b1;
    logic         rst_n = 1'b1;
    logic         strobe_on = 1'b0;
    logic [31:0]  noise [4];
    logic [127:0] data_words;
    logic [159:0] tx_words;
    logic [39:0]  d;
    logic [9:0]   serial = '0;
    logic [7:0]   data_line = '0;
    logic [1:0]   strobe_line = 2'b10;
    logic         dqs;
    logic [7:0]   q_rise = '0;
    logic [7:0]   q_fall = '0;
    logic [127:0] rx_words;
    logic [19:0]  prbs_errors;
    logic [3:0]   prbs_valid;
    logic         checking = 1'b0;
    real          line_delay = FIRST_DELAY;

    logic [127:0] sent [RUN];
    logic [127:0] got [RUN];
    int           cycle = -1;
    int           wrong [8];
    logic         full_seen = 1'b0;

    always #5 clk = ~clk;
    always #1.25 ck400 = ~ck400;

    // words: lanes 0 to 3 from xorshift, 4 to 7 PRBS7, 8 and 9 the strobe
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            noise[0] <= 32'h1234_5678;
            noise[1] <= 32'h9abc_def1;
            noise[2] <= 32'h0f1e_2d3c;
            noise[3] <= 32'h5a5a_0ff0;
        end else begin
            for (int lane = 0; lane < 4; lane++) begin
                noise[lane] <= xorshift(noise[lane]);
            end
        end
    end

    function automatic logic [31:0] xorshift(input logic [31:0] value);
        logic [31:0] next;
        next = value ^ (value << 13);
        next = next ^ (next >> 17);
        return next ^ (next << 5);
    endfunction

    for (genvar lane = 0; lane < 4; lane++) begin : g_noise
        assign data_words[16 * lane +: 16] = noise[lane][15:0];
    end

    for (genvar lane = 4; lane < 8; lane++) begin : g_prbs
        prbs7_gen #(
            .SEED (7'(13 * lane + 5))
        ) u_gen (
            .clk    (clk),
            .rst_n  (rst_n),
            .enable (1'b1),
            .word   (data_words[16 * lane +: 16])
        );
    end

    assign tx_words = {strobe_on ? 16'hAAAA : 16'hFFFF, strobe_on ? 16'h5555 : 16'h0000, data_words};

    tx_gearbox #(
        .LANES (10)
    ) u_tx (
        .clk   (clk),
        .ck400 (ck400),
        .rst_n (rst_n),
        .words (tx_words),
        .d     (d)
    );

    // serializer: d0, d1 taken on the ck400 rising edge, d2, d3 on the falling edge, in that order
    always @(posedge ck400) begin
        for (int lane = 0; lane < 10; lane++) begin
            serial[lane] <= #(SERIALIZER_DELAY) d[4 * lane];
            serial[lane] <= #(SERIALIZER_DELAY + UI) d[4 * lane + 1];
        end
    end

    always @(negedge ck400) begin
        for (int lane = 0; lane < 10; lane++) begin
            serial[lane] <= #(SERIALIZER_DELAY) d[4 * lane + 2];
            serial[lane] <= #(SERIALIZER_DELAY + UI) d[4 * lane + 3];
        end
    end

    // line, with the strobe launched a quarter strobe period after the data
    always @(serial) begin
        data_line <= #(line_delay) serial[7:0];
        strobe_line <= #(line_delay + STROBE_LAUNCH) serial[9:8];
    end

    assign dqs = strobe_line[0] && !strobe_line[1];

    // slicers
    always @(posedge dqs) q_rise <= #(CLOCK_TO_Q) data_line;
    always @(negedge dqs) q_fall <= #(CLOCK_TO_Q) data_line;

    rx_gearbox u_rx (
        .dqs    (dqs),
        .q_rise (q_rise),
        .q_fall (q_fall),
        .clk    (clk),
        .rst_n  (rst_n),
        .words  (rx_words)
    );

    for (genvar lane = 4; lane < 8; lane++) begin : g_check
        prbs7_check u_check (
            .clk    (clk),
            .rst_n  (rst_n),
            .enable (checking),
            .resync (1'b0),
            .word   (rx_words[16 * lane +: 16]),
            .errors (prbs_errors[5 * (lane - 4) +: 5]),
            .valid  (prbs_valid[lane - 4])
        );
    end

    // record
    always @(posedge clk) begin
        if (cycle >= 0 && cycle < RUN) begin
            sent[cycle] = data_words;
            got[cycle] = rx_words;
        end
    end

    // no word may be dropped for a full FIFO while the strobe runs
    always @(posedge dqs) begin
        if (cycle >= 0 && u_rx.full && u_rx.pair == 3'd7) full_seen = 1'b1;
    end

    // 16 bits of one lane's sent stream from bit start on
    function automatic logic [15:0] window(input int lane, input int start);
        logic [15:0] bits;
        for (int index = 0; index < 16; index++) begin
            bits[index] = sent[(start + index) / 16][16 * lane + (start + index) % 16];
        end
        return bits;
    endfunction

    task automatic check(input string name, input logic pass);
        $display("check %s %0d", name, pass);
    endtask

    task automatic run_phase(input int phase);
        int  hits;
        int  start;
        int  equal;
        int  from;
        int  clean;
        int  flagged;
        int  flag_cycles;

        line_delay = FIRST_DELAY + phase * PHASE_STEP;
        rst_n = 1'b0;
        strobe_on = 1'b0;
        checking = 1'b0;
        full_seen = 1'b0;
        repeat (30) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        strobe_on = 1'b1;

        // words through
        cycle = 0;
        repeat (RUN) begin
            @(negedge clk);
            cycle++;
            if (cycle == FIRST_COMPARED) checking = 1'b1;
        end

        // alignment of 16 sent bits that the first compared words hold, from lane 0
        hits = 0;
        start = -1;
        for (int candidate = 0; candidate <= 16 * (FIRST_COMPARED - 1); candidate++) begin
            if (got[FIRST_COMPARED][15:0] !== window(0, candidate)) continue;
            equal = 1;
            for (int word = 1; word < ALIGN_WORDS; word++) begin
                if (got[FIRST_COMPARED + word][15:0] !== window(0, candidate + 16 * word)) equal = 0;
            end
            if (equal) begin
                hits++;
                start = candidate;
            end
        end
        check($sformatf("p%0d_aligned", phase), hits == 1);
        check($sformatf("p%0d_pair_aligned", phase), start >= 0 && start % 2 == 0);
        if (start < 0) start = 0;

        // every later word equal, in order, one a cycle
        for (int lane = 0; lane < 8; lane++) wrong[lane] = 0;
        for (int index = FIRST_COMPARED; index < RUN; index++) begin
            from = start + 16 * (index - FIRST_COMPARED);
            if (from + 16 > 16 * index) begin
                wrong[0]++;
            end else begin
                for (int lane = 0; lane < 8; lane++) begin
                    if (got[index][16 * lane +: 16] !== window(lane, from)) wrong[lane]++;
                end
            end
        end
        for (int lane = 0; lane < 8; lane++) begin
            check($sformatf("p%0d_in_order_lane%0d", phase, lane), wrong[lane] == 0);
        end
        $display("result latency_bits_p%0d %0d", phase, 16 * FIRST_COMPARED - start);
        $display("result line_delay_ps_p%0d %0d", phase, $rtoi(line_delay * 1000.0 + 0.5));
        $display("result words_compared_p%0d %0d", phase, RUN - FIRST_COMPARED);

        // strobe stop: the checker must flag every word once the FIFO has drained
        clean = prbs_valid == 4'hF && prbs_errors == '0;
        strobe_on = 1'b0;
        flagged = 0;
        flag_cycles = 0;
        for (int index = 0; index < STOPPED; index++) begin
            @(negedge clk);
            if (index >= FLAG_FROM) begin
                flag_cycles++;
                for (int lane = 0; lane < 4; lane++) begin
                    if (prbs_valid[lane] && prbs_errors[5 * lane +: 5] != 5'd0) flagged++;
                end
            end
        end
        check($sformatf("p%0d_prbs_clean_running", phase), clean);
        check($sformatf("p%0d_no_overflow", phase), !full_seen);
        check($sformatf("p%0d_stopped_flagged", phase), flagged == 4 * flag_cycles);
        $display("result stopped_flagged_p%0d %0d", phase, flagged);
        cycle = -1;
    endtask

    // the dqs domain resets only on an edge of rst_n while the strobe is stopped
    initial begin
        #1;
        for (int phase = 0; phase < PHASES; phase++) run_phase(phase);
        $display("end %0d", PHASES);
        $finish(0);
    end

endmodule
