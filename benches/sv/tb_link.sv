// Two byte_ctrl instances on one link: the left one transmits, the right one receives. The
// receiver starts first and must wait for the partner, then trains in the short setting, and
// after a change to the long setting it must retrain before its PRBS count is clean again.
`timescale 1ns / 1ps
module tb_link;

    localparam logic [7:0] CTRL   = 8'h00;
    localparam logic [7:0] CODES  = 8'h04;
    localparam logic [7:0] STATUS = 8'h08;
    localparam logic [7:0] ERRCNT = 8'h10;

    localparam logic [31:0] SHORT        = 32'h01;
    localparam logic [31:0] ODT          = 32'h02;
    localparam logic [31:0] START        = 32'h04;
    localparam logic [31:0] PRBS         = 32'h08;
    localparam logic [31:0] TRANSMITTER  = 32'h10;
    localparam logic [31:0] PARTNER      = 32'h20;
    localparam logic [31:0] RELEASE      = 32'h40;

    localparam logic [2:0] SEND         = 3'd3;
    localparam logic [2:0] WAIT_PARTNER = 3'd4;
    localparam logic [2:0] TRAFFIC      = 3'd6;

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    longint       cycle = 0;
    longint       limit;
    logic [31:0]  value;
    logic [31:0]  status;
    longint       total;
    logic [6:0]   stale_code;

    // one register port, pin and comparator set per side
    logic [7:0]   l_paddr, r_paddr;
    logic         l_pwrite, r_pwrite;
    logic [31:0]  l_pwdata, r_pwdata, l_prdata, r_prdata;
    logic         l_psel, r_psel, l_penable, r_penable, l_pready, r_pready;
    logic [5:0]   l_pd, r_pd, l_pu, r_pu;
    logic [5:0]   l_zq_pd, r_zq_pd, l_zq_pu, r_zq_pu;
    logic [6:0]   l_vref, r_vref;
    logic [7:0]   l_trim, r_trim;
    logic [39:0]  l_deskew, r_deskew;
    logic         l_setting, r_setting, l_odt, r_odt;
    logic         l_phase, r_phase, l_zq_clk, r_zq_clk, l_zq_out, r_zq_out;
    logic [127:0] l_tx, r_tx, r_rx;
    logic         l_strobe, r_strobe;
    logic [489:0] outputs;

    always #5 clk = ~clk;

    byte_ctrl left (
        .clk (clk), .rst_n (rst_n),
        .paddr (l_paddr), .pwrite (l_pwrite), .pwdata (l_pwdata), .prdata (l_prdata),
        .psel (l_psel), .penable (l_penable), .pready (l_pready),
        .pd_code (l_pd), .pu_code (l_pu), .vref_code (l_vref),
        .trim_code (l_trim), .deskew_code (l_deskew),
        .zq_pd_code (l_zq_pd), .zq_pu_code (l_zq_pu), .setting (l_setting),
        .odt_en (l_odt), .zq_phase (l_phase), .zq_clk (l_zq_clk), .zq_out (l_zq_out),
        .tx_data (l_tx), .rx_data (128'd0), .strobe_en (l_strobe)
    );

    byte_ctrl right (
        .clk (clk), .rst_n (rst_n),
        .paddr (r_paddr), .pwrite (r_pwrite), .pwdata (r_pwdata), .prdata (r_prdata),
        .psel (r_psel), .penable (r_penable), .pready (r_pready),
        .pd_code (r_pd), .pu_code (r_pu), .vref_code (r_vref),
        .trim_code (r_trim), .deskew_code (r_deskew),
        .zq_pd_code (r_zq_pd), .zq_pu_code (r_zq_pu), .setting (r_setting),
        .odt_en (r_odt), .zq_phase (r_phase), .zq_clk (r_zq_clk), .zq_out (r_zq_out),
        .tx_data (r_tx), .rx_data (r_rx), .strobe_en (r_strobe)
    );

    apb_host left_host (
        .clk (clk), .paddr (l_paddr), .pwrite (l_pwrite), .pwdata (l_pwdata),
        .prdata (l_prdata), .psel (l_psel), .penable (l_penable), .pready (l_pready)
    );

    apb_host right_host (
        .clk (clk), .paddr (r_paddr), .pwrite (r_pwrite), .pwdata (r_pwdata),
        .prdata (r_prdata), .psel (r_psel), .penable (r_penable), .pready (r_pready)
    );

    zq_model #(.NAME("left")) left_comparator (
        .clk (clk), .pd_code (l_zq_pd), .pu_code (l_zq_pu), .zq_phase (l_phase),
        .zq_clk (l_zq_clk), .temperature (4'd0), .zq_out (l_zq_out)
    );

    zq_model #(.NAME("right")) right_comparator (
        .clk (clk), .pd_code (r_zq_pd), .pu_code (r_zq_pu), .zq_phase (r_phase),
        .zq_clk (r_zq_clk), .temperature (4'd0), .zq_out (r_zq_out)
    );

    // the eye at the right end follows the right end's own ODT setting
    lane_model lane (
        .clk (clk), .tx_data (l_tx), .strobe_en (l_strobe), .vref_code (r_vref),
        .trim_code (r_trim), .setting (r_setting), .stream (2'd0), .flip (128'd0), .rx_data (r_rx)
    );

    // gathered first, because Icarus 13 can misread $isunknown of a concatenation
    assign outputs = {l_prdata, l_pready, l_pd, l_pu, l_vref, l_trim, l_deskew, l_zq_pd, l_zq_pu,
                      l_setting, l_odt, l_phase, l_zq_clk, l_tx, l_strobe, r_prdata, r_pready, r_pd,
                      r_pu, r_vref, r_trim, r_deskew, r_zq_pd, r_zq_pu, r_setting, r_odt, r_phase,
                      r_zq_clk, r_tx, r_strobe};

    always @(posedge clk) begin
        cycle <= cycle + 1;
        if (cycle >= limit) begin
            $display("timeout %0d", cycle);
            $finish(0);
        end
        if (rst_n && $isunknown(outputs)) begin
            $display("xout %0d", cycle);
        end
    end

    task automatic report(input string name, input longint number);
        $display("result %s %0d", name, number);
    endtask

    task automatic right_errors(output longint sum);
        sum = 0;
        for (int lane_index = 0; lane_index < 8; lane_index++) begin
            right_host.read(ERRCNT + 8'(4 * lane_index), value);
            sum += value[15:0];
        end
    endtask

    task automatic wait_right_training();
        status = 32'd0;
        while ((status & 32'h0000_000E) == 32'd0) begin
            repeat (29) @(posedge clk);
            right_host.read(STATUS, status);
        end
    endtask

    initial begin
        if (!$value$plusargs("cycles=%d", limit)) limit = 60000;
        repeat (4) @(posedge clk);
        #1 rst_n = 1'b1;
        repeat (4) @(posedge clk);

        // receiver first, short setting, partner not yet sending
        right_host.write(CTRL, SHORT | ODT | PRBS | START);
        repeat (800) @(posedge clk);
        right_host.read(STATUS, status);
        report("right_waiting", status[10:8] == WAIT_PARTNER);
        report("right_zq_done_first", status[0]);
        report("right_vref_untouched", r_vref == 7'd106);
        report("left_idle_strobe", l_strobe);

        // transmitter later: calibrates, then sends PRBS7 and strobe
        left_host.write(CTRL, SHORT | ODT | TRANSMITTER | START);
        status = 32'd0;
        while ((status & 32'h0000_0003) == 32'd0) begin
            repeat (29) @(posedge clk);
            left_host.read(STATUS, status);
        end
        report("left_zq_done", status[0]);
        repeat (4) @(posedge clk);
        left_host.read(STATUS, status);
        report("left_sending", status[10:8] == SEND && l_strobe);
        #1;
        for (int index = 0; index < 40; index++) begin
            for (int lane_index = 0; lane_index < 8; lane_index++) begin
                $display("tx %0d %0d %04h", lane_index, index, l_tx[16 * lane_index +: 16]);
            end
            @(posedge clk);
            #1;
        end
        right_host.read(STATUS, status);
        report("right_still_waiting", status[10:8] == WAIT_PARTNER);

        // software confirms the partner: the receiver trains
        right_host.write(CTRL, SHORT | ODT | PRBS | PARTNER);
        wait_right_training();
        report("short_train_done", status[2]);
        report("short_train_error", status[3]);
        report("short_vref_code", r_vref);

        // release the transmitter into PRBS traffic
        left_host.write(CTRL, SHORT | ODT | TRANSMITTER | PRBS | RELEASE);
        repeat (4) @(posedge clk);
        left_host.read(STATUS, status);
        report("left_traffic", status[10:8] == TRAFFIC && l_strobe);
        repeat (200) @(posedge clk);
        right_errors(total);
        report("short_errcnt", total);

        // both ends to the long setting: the old Vref sits below the long low level
        stale_code = r_vref;
        left_host.write(CTRL, ODT | TRANSMITTER | PRBS | RELEASE);
        right_host.write(CTRL, ODT | PRBS | PARTNER);
        report("stale_code_errors", lane.long_errors[{r_trim, stale_code}]);
        right_host.read(STATUS, status);
        report("change_clears_train_done", !status[2]);
        wait_right_training();
        report("long_train_done", status[2]);
        report("long_train_error", status[3]);
        report("long_vref_code", r_vref);
        repeat (200) @(posedge clk);
        right_errors(total);
        report("long_errcnt", total);
        right_host.read(ERRCNT, value);
        report("long_errcnt_lane0", value[15:0]);

        // the transmitter never trains
        left_host.read(STATUS, status);
        report("left_untrained", status[3:2] == 2'b00 && status[10:8] == TRAFFIC);
        report("cycles", cycle);
        $display("end %0d", cycle);
        $finish(0);
    end

endmodule
