// Receive gearbox for the eight DQs: slicer decisions to one 16-bit word per DQ on clk.
// Each slicer holds its decision for a whole strobe period, so q_rise is retimed on the next dqs
// rising edge and q_fall on the next falling edge, just before the slicer decides again. Both
// enter a shift register on the falling edge that holds the last eight bit pairs (rise bit in the
// even position). Every eighth dqs period the register is written into a four-entry FIFO, which
// the clk side reads one word per cycle, holding its last word when the FIFO runs empty (strobe
// stopped).
module rx_gearbox (
    input  logic         dqs,
    input  logic [7:0]   q_rise,
    input  logic [7:0]   q_fall,
    input  logic         clk,
    input  logic         rst_n,
    output logic [127:0] words
);

    localparam int DEPTH = 4;

    logic         dqs_rst_n;
    logic [7:0]   rise_held;
    logic [15:0]  shift [8];
    logic [127:0] fifo [DEPTH];

    logic [2:0]   pair;
    logic [2:0]   pair_next;
    logic [2:0]   write_ptr;
    logic [2:0]   write_next;
    logic [4:0]   write_gray;
    logic [2:0]   read_gray_sync;
    logic [2:0]   read_seen;
    logic         full;
    logic         write_go;
    logic         at_pair5;
    logic         write_planned;
    logic [DEPTH-1:0] write_onehot;
    logic [DEPTH-1:0] write_slot;
    logic [16*DEPTH-1:0] write_enable;

    logic [2:0]   read_ptr;
    logic [2:0]   read_gray;
    logic [4:0]   write_gray_sync;
    logic [4:0]   write_seen;
    logic [4:0]   available;
    logic         running;
    logic         take;

    function automatic logic [4:0] gray5(input logic [4:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [2:0] gray3(input logic [2:0] value);
        return value ^ (value >> 1);
    endfunction

    // dqs domain reset, released on the falling edge
    sync2 #(.FALLING(1'b1)) u_dqs_reset (
        .clk   (dqs),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (dqs_rst_n)
    );

    // Retiming, each decision on its own edge a strobe period after the slicer took it: q_rise
    // into a flop on the rising edge, q_fall straight into the shift register, which runs on the
    // falling edge with the rest of the write side. The one half-period step is then from a
    // rising to a falling edge, which the tree's slower falling edges lengthen rather than
    // shorten. These flops need no reset, because they load on every edge and the first write
    // comes eight pairs after the reset is released.
    always_ff @(posedge dqs) begin
        rise_held <= q_rise;
    end

    // both bits of a pair shift in together, newest pair on top
    for (genvar lane = 0; lane < 8; lane++) begin : g_shift
        always_ff @(negedge dqs) begin
            shift[lane] <= {q_fall[lane], rise_held[lane], shift[lane][15:2]};
        end
    end

    // FIFO write
    for (genvar bit_index = 0; bit_index < 3; bit_index++) begin : g_read_sync
        sync2 #(.FALLING(1'b1)) u_sync (
            .clk   (dqs),
            .rst_n (dqs_rst_n),
            .d     (read_gray[bit_index]),
            .q     (read_gray_sync[bit_index])
        );
    end

    // The read pointer is decoded into a register and the full flag is registered after it, so
    // each takes one short step of the 1.25 ns dqs period. The flag is compared with write_ptr,
    // which moves only in the last pair of a word, and is read in the pair before it, so it is
    // two periods late on the reader and never late on the writer. Late on the reader it can only
    // be pessimistic, because the reader frees entries and never takes them back.
    always_ff @(negedge dqs or negedge dqs_rst_n) begin
        if (!dqs_rst_n) begin
            read_seen <= 3'd0;
            full      <= 1'b0;
        end else begin
            read_seen <= read_gray_sync ^ (read_gray_sync >> 1) ^ (read_gray_sync >> 2);
            full      <= write_ptr == (read_seen ^ 3'b100);
        end
    end
    assign pair_next = pair + 3'd1;
    assign write_next = write_go ? write_ptr + 3'd1 : write_ptr;

    // The published pointer counts quarter words ({write_ptr, pair[2:1]}), so the read side can
    // start a quarter word after the one it takes is complete. That covers the synchroniser's
    // uncertainty of one clk cycle, because the two pointer changes are 2.5 ns apart and can't
    // both sit on a clk edge, and costs a quarter word of latency instead of a whole one, which
    // keeps every phase within four entries with 2.5 ns to spare.
    always_ff @(negedge dqs or negedge dqs_rst_n) begin
        if (!dqs_rst_n) begin
            pair       <= 3'd0;
            write_ptr  <= 3'd0;
            write_gray <= 5'd0;
        end else begin
            pair       <= pair_next;
            write_ptr  <= write_next;
            write_gray <= gray5({write_next, pair_next[2:1]});
        end
    end

    // The write is decided two dqs periods ahead, in steps of one gate each: the fifth pair is
    // marked, then the entry's slot is chosen from a one-hot pointer, then copied into an enable
    // flop for every half word and entry, so each of the 512 entry flops sees a flop with eight
    // loads and no decode within its 1.25 ns. The copies are marked keep, because synthesis would
    // merge them back into one flop an entry with 128 loads.
    always_ff @(negedge dqs or negedge dqs_rst_n) begin
        if (!dqs_rst_n) begin
            at_pair5      <= 1'b0;
            write_onehot  <= DEPTH'(1);
            write_slot    <= '0;
            write_planned <= 1'b0;
            write_go      <= 1'b0;
        end else begin
            at_pair5      <= pair == 3'd4;
            write_planned <= at_pair5 && !full;
            write_go      <= write_planned;
            for (int entry = 0; entry < DEPTH; entry++) begin
                write_slot[entry] <= at_pair5 && !full && write_onehot[entry];
            end
            if (write_go) begin
                write_onehot <= {write_onehot[DEPTH-2:0], write_onehot[DEPTH-1]};
            end
        end
    end

    for (genvar half = 0; half < 16; half++) begin : g_enable
        for (genvar entry = 0; entry < DEPTH; entry++) begin : g_copy
            (* keep *)
            always_ff @(negedge dqs or negedge dqs_rst_n) begin
                if (!dqs_rst_n) begin
                    write_enable[DEPTH * half + entry] <= 1'b0;
                end else begin
                    write_enable[DEPTH * half + entry] <= write_slot[entry];
                end
            end

            always_ff @(negedge dqs) begin
                if (write_enable[DEPTH * half + entry]) begin
                    fifo[entry][8 * half +: 8] <= shift[half / 2][8 * (half % 2) +: 8];
                end
            end
        end
    end

    // FIFO read
    // dqs and clk are asynchronous to the flow. An entry is read at least two clk cycles after
    // it was written, and each Gray pointer bus needs its skew kept under 2.5 ns, the time
    // between two of its changes.
    for (genvar bit_index = 0; bit_index < 5; bit_index++) begin : g_write_sync
        sync2 u_sync (
            .clk   (clk),
            .rst_n (rst_n),
            .d     (write_gray[bit_index]),
            .q     (write_gray_sync[bit_index])
        );
    end

    assign write_seen = write_gray_sync ^ (write_gray_sync >> 1) ^ (write_gray_sync >> 2)
                      ^ (write_gray_sync >> 3) ^ (write_gray_sync >> 4);
    assign available = write_seen - {read_ptr, 2'b00};
    assign take = running ? (available >= 5'd4) : (available >= 5'd5);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_ptr  <= 3'd0;
            read_gray <= 3'd0;
            running   <= 1'b0;
            words     <= '0;
        end else begin
            running <= take;
            if (take) begin
                words     <= fifo[read_ptr[1:0]];
                read_ptr  <= read_ptr + 3'd1;
                read_gray <= gray3(read_ptr + 3'd1);
            end
        end
    end

endmodule
