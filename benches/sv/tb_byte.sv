// One byte_ctrl against the ZQ comparator model and a PRBS7 partner. The tables come from the
// Python side of the same run (benches/icarus.py writes them from model/zq_loop.py and the
// two-dimensional eye tables), and +case picks the run, one task below for each.
`timescale 1ns / 1ps
module tb_byte;

    localparam logic [7:0] CTRL   = 8'h00;
    localparam logic [7:0] CODES  = 8'h04;
    localparam logic [7:0] STATUS = 8'h08;
    localparam logic [7:0] ZQCTRL = 8'h0C;
    localparam logic [7:0] ERRCNT = 8'h10;
    localparam logic [7:0] ZQSTAT = 8'h30;
    localparam logic [7:0] TRIM   = 8'h34;
    localparam logic [7:0] DESKEW = 8'h38;
    localparam logic [7:0] CENTRE = 8'h40;
    localparam logic [7:0] TIMING = 8'h48;
    localparam logic [7:0] SCAN   = 8'h4C;
    localparam logic [7:0] POINT  = 8'h50;

    // vref_train states that book a swept code and the checking pass
    localparam int VREF_NEXT    = 3;
    localparam int VREF_CHECKED = 5;

    // timing_train states that book a swept code and the checking pass
    localparam int TIMING_NEXT    = 3;
    localparam int TIMING_CHECKED = 5;

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic [7:0]   paddr;
    logic         pwrite;
    logic [31:0]  pwdata;
    logic [31:0]  prdata;
    logic         psel;
    logic         penable;
    logic         pready;
    logic [5:0]   pd_code;
    logic [5:0]   pu_code;
    logic [6:0]   vref_code;
    logic [7:0]   trim_code;
    logic [39:0]  deskew_code;
    logic [5:0]   zq_pd_code;
    logic [5:0]   zq_pu_code;
    logic         setting;
    logic         odt_en;
    logic         zq_phase;
    logic         zq_clk;
    logic         zq_out;
    logic [127:0] tx_data;
    logic [127:0] rx_data;
    logic         strobe_en;
    logic [127:0] partner_data;
    logic         partner_strobe;
    logic         pause = 1'b0;
    logic [127:0] flip = '0;
    logic [3:0]   temperature = 4'd0;
    logic [244:0] outputs;

    string        test_case;
    int           short_setting;
    int           stream;
    int           pause_cycles;
    int           interval;
    int           hold;
    int           temperatures;
    int           initial_trim;
    int           scan_vref_step;
    int           scan_trim_step;
    int           scan_words;
    longint       limit;
    longint       cycle = 0;
    logic [31:0]  value;
    logic [31:0]  status;
    logic         watch = 1'b0;
    int           error_words [8];

    always #5 clk = ~clk;

    byte_ctrl dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .paddr       (paddr),
        .pwrite      (pwrite),
        .pwdata      (pwdata),
        .prdata      (prdata),
        .psel        (psel),
        .penable     (penable),
        .pready      (pready),
        .pd_code     (pd_code),
        .pu_code     (pu_code),
        .vref_code   (vref_code),
        .trim_code   (trim_code),
        .deskew_code (deskew_code),
        .zq_pd_code  (zq_pd_code),
        .zq_pu_code  (zq_pu_code),
        .setting     (setting),
        .odt_en      (odt_en),
        .zq_phase    (zq_phase),
        .zq_clk      (zq_clk),
        .zq_out      (zq_out),
        .tx_data     (tx_data),
        .rx_data     (rx_data),
        .strobe_en   (strobe_en)
    );

    apb_host host (
        .clk     (clk),
        .paddr   (paddr),
        .pwrite  (pwrite),
        .pwdata  (pwdata),
        .prdata  (prdata),
        .psel    (psel),
        .penable (penable),
        .pready  (pready)
    );

    // the comparator sees only the ZQ leg and its replica
    zq_model #(.NAME("dut")) comparator (
        .clk         (clk),
        .pd_code     (zq_pd_code),
        .pu_code     (zq_pu_code),
        .zq_phase    (zq_phase),
        .zq_clk      (zq_clk),
        .temperature (temperature),
        .zq_out      (zq_out)
    );

    partner_model partner (
        .clk       (clk),
        .pause     (pause),
        .tx_data   (partner_data),
        .strobe_en (partner_strobe)
    );

    lane_model lane (
        .clk       (clk),
        .tx_data   (partner_data),
        .strobe_en (partner_strobe),
        .vref_code (vref_code),
        .trim_code (trim_code),
        .setting   (setting),
        .stream    (2'(stream)),
        .flip      (flip),
        .rx_data   (rx_data)
    );

    // cycle limit and unknown outputs
    // Icarus 13 can read $isunknown of a concatenation as 1 with every bit known, so the outputs
    // are gathered into one vector first.
    assign outputs = {prdata, pready, pd_code, pu_code, vref_code, trim_code, deskew_code, zq_pd_code,
                      zq_pu_code, setting, odt_en, zq_phase, zq_clk, tx_data, strobe_en};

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

    // training trace
    always @(posedge clk) begin
        if (dut.u_vref.state == VREF_NEXT) begin
            $display("vref_step %0d %0d %0d", dut.u_vref.code, dut.u_vref.code_errors, cycle);
        end
        if (dut.u_vref.state == VREF_CHECKED) begin
            $display("vref_check %0d %0d %0d", dut.u_vref.code, dut.u_vref.code_errors, cycle);
        end
        if (dut.u_timing.state == TIMING_NEXT) begin
            $display("timing_step %0d %0d %02h %0d", dut.u_timing.code, dut.u_timing.code_errors,
                     dut.u_timing.dq_failed, cycle);
        end
        if (dut.u_timing.state == TIMING_CHECKED) begin
            $display("timing_check %0d %0d %0d", dut.u_timing.code, dut.u_timing.code_errors, cycle);
        end
    end

    // live codes, background updates and words with errors in traffic
    always @(posedge clk) begin
        if (watch) begin
            if (dut.update_done) begin
                $display("update %0d %0d %0d %0d %0d", now(), zq_pd_code, zq_pu_code, pd_code, pu_code);
            end
            if (dut.update_failed) $display("update_failed %0d", now());
            if (dut.update_allowed && !dut.updating && dut.update_due && !dut.start) begin
                $display("launch %0d", now());
            end
            for (int index = 0; index < 8; index++) begin
                if (dut.counting && dut.lane_valid[index] && dut.lane_errors[5 * index +: 5] != 5'd0) begin
                    error_words[index]++;
                end
            end
        end
    end

    always @(pd_code or pu_code) begin
        if (watch) $display("live %0d %0d %0d", now(), pd_code, pu_code);
    end

    // rising clock edges so far, the same count in every block at an edge
    function automatic longint now();
        return ($time + 5) / 10;
    endfunction

    task automatic report(input string name, input longint number);
        $display("result %s %0d", name, number);
    endtask

    task automatic check(input string name, input logic pass);
        $display("check %s %0d", name, pass);
    endtask

    task automatic wait_status(input logic [31:0] mask);
        status = 32'd0;
        while ((status & mask) == 32'd0) begin
            repeat (29) @(posedge clk);
            host.read(STATUS, status);
        end
    endtask

    task automatic final_report();
        host.read(CODES, value);
        report("pd_code", value[5:0]);
        report("pu_code", value[13:8]);
        report("vref_code", value[22:16]);
        host.read(STATUS, status);
        report("zq_done", status[0]);
        report("zq_error", status[1]);
        report("train_done", status[2]);
        report("train_error", status[3]);
        report("timeout_phase", status[6:4]);
        report("state", status[10:8]);
        report("timing_done", status[12]);
        report("timing_error", status[13]);
        host.read(TRIM, value);
        report("trim_code", value[7:0]);
        for (int half = 0; half < 2; half++) begin
            host.read(CENTRE + 8'(4 * half), value);
            for (int index = 0; index < 4; index++) begin
                report($sformatf("centre%0d", 4 * half + index), value[8 * index +: 8]);
            end
        end
        host.read(TIMING, value);
        report("no_window", value[7:0]);
        report("zones", value[11:8]);
        report("width", value[23:16]);
        report("cycles", cycle);
    endtask

    task automatic report_errcnt();
        for (int index = 0; index < 8; index++) begin
            host.read(ERRCNT + 8'(4 * index), value);
            report($sformatf("errcnt%0d", index), value[15:0]);
        end
    endtask

    task automatic report_locked(input string name);
        report(name, {dut.g_lane[7].u_check.locked, dut.g_lane[6].u_check.locked,
                      dut.g_lane[5].u_check.locked, dut.g_lane[4].u_check.locked,
                      dut.g_lane[3].u_check.locked, dut.g_lane[2].u_check.locked,
                      dut.g_lane[1].u_check.locked, dut.g_lane[0].u_check.locked});
    endtask

    // receiver, partner already sending, PRBS counting on; +trim sets the code kept by a failed
    // timing training
    task automatic bring_up_receiver();
        if (initial_trim >= 0) host.write(TRIM, 32'(initial_trim));
        host.write(CTRL, 32'h0000_0028 | 32'(short_setting) | 32'h2 | 32'h4);
        wait_status(32'h0000_000E);
    endtask

    task automatic run_train();
        bring_up_receiver();
        if (status[2]) begin
            repeat (136) @(posedge clk);
            report_errcnt();
        end
        final_report();
    endtask

    task automatic run_zq();
        host.write(CTRL, 32'h0000_0014);
        wait_status(32'h0000_0003);
        if (status[0]) begin
            wait (strobe_en);
            @(posedge clk);
            #1;
            for (int index = 0; index < 40; index++) begin
                for (int lane_index = 0; lane_index < 8; lane_index++) begin
                    $display("tx %0d %0d %04h", lane_index, index, tx_data[16 * lane_index +: 16]);
                end
                @(posedge clk);
                #1;
            end
            repeat (2000) @(posedge clk);
        end
        final_report();
    endtask

    // a transmitter's bring-up with one access in its pull-up search
    task automatic run_pullup_access(input logic [7:0] address, input logic [31:0] data);
        host.write(CTRL, 32'h0000_0014);
        wait (zq_phase);
        repeat (70) @(posedge clk);
        report("access_phase", zq_phase);
        report("access_cycle", cycle);
        host.write(address, data);
        wait_status(32'h0000_0003);
        host.read(ZQSTAT, value);
        report("zq_pd_code", value[5:0]);
        report("zq_pu_code", value[13:8]);
        final_report();
    endtask

    task automatic run_pause();
        bring_up_receiver();
        if (status[2]) begin
            repeat (100) @(posedge clk);
            watch = 1'b1;
            @(negedge clk);
            report("pause_cycle", cycle);
            pause = 1'b1;
            repeat (pause_cycles) @(negedge clk);
            pause = 1'b0;
            repeat (200) @(posedge clk);
            watch = 1'b0;
            for (int index = 0; index < 8; index++) begin
                report($sformatf("error_words%0d", index), error_words[index]);
            end
            report_locked("locked_after");
            report_errcnt();
        end
        final_report();
    endtask

    // The seed word is the first one after the write's clock edge, which the lane model's output
    // holds from the negedge that ends the access until the next one.
    task automatic run_reseed();
        int dropped;
        int relocked;

        bring_up_receiver();
        if (status[2]) begin
            repeat (100) @(posedge clk);
            report_locked("locked_before");
            dropped = 0;
            relocked = 0;
            for (int index = 0; index < 8; index++) begin
                host.write(ERRCNT + 8'(4 * index), 32'd0);
                if (!lane_locked(index)) dropped |= 1 << index;
                flip[16 * index + 9 + index % 7] = 1'b1;
                #1;
                report($sformatf("seed_word%0d", index), rx_data[16 * index +: 16]);
                @(negedge clk);
                flip = '0;
                repeat (3) @(negedge clk);
                if (lane_locked(index)) relocked |= 1 << index;
            end
            report("dropped", dropped);
            report("relocked", relocked);
            repeat (100) @(posedge clk);
            report_locked("locked_after");
            report_errcnt();
        end
        final_report();
    endtask

    function automatic logic lane_locked(input int index);
        case (index)
            0: return dut.g_lane[0].u_check.locked;
            1: return dut.g_lane[1].u_check.locked;
            2: return dut.g_lane[2].u_check.locked;
            3: return dut.g_lane[3].u_check.locked;
            4: return dut.g_lane[4].u_check.locked;
            5: return dut.g_lane[5].u_check.locked;
            6: return dut.g_lane[6].u_check.locked;
            default: return dut.g_lane[7].u_check.locked;
        endcase
    endfunction

    // Temperatures step every +hold cycles. The next to last is held twice as long, and once a
    // background search has reached its pull-up phase in it, the live codes are written two
    // steps off, which the updates must walk back. The last is an open ZQ pin, held three times
    // as long so that searches can time out in it.
    task automatic run_drift();
        bring_up_receiver();
        if (status[2]) begin
            host.write(ZQCTRL, 32'(interval));
            host.read(ZQCTRL, value);
            report("interval", value);
            watch = 1'b1;
            $display("live %0d %0d %0d", now(), pd_code, pu_code);
            for (int step = 1; step < temperatures; step++) begin
                @(negedge clk);
                temperature = 4'(step);
                $display("temperature %0d %0d", now(), step);
                if (step == temperatures - 2) begin
                    repeat (hold) @(posedge clk);
                    wait (dut.updating && zq_phase);
                    report("write_cycle", now());
                    report("written_pd", pd_code + 6'd2);
                    report("written_pu", pu_code - 6'd2);
                    host.write(CODES, {9'd0, vref_code, 2'd0, pu_code - 6'd2, 2'd0, pd_code + 6'd2});
                    repeat (hold) @(posedge clk);
                end else if (step == temperatures - 1) begin
                    repeat (3 * hold) @(posedge clk);
                end else begin
                    repeat (hold) @(posedge clk);
                end
            end
            watch = 1'b0;
            report("temperature_end", cycle);
            host.read(ZQSTAT, value);
            report("updates", value[23:16]);
            report("failures", value[31:24]);
            report_errcnt();
        end
        final_report();
    endtask

    // trained in one setting, then retrained in the other
    task automatic run_change();
        bring_up_receiver();
        host.read(CODES, value);
        report("first_vref_code", value[22:16]);
        host.read(TRIM, value);
        report("first_trim_code", value[7:0]);
        host.read(STATUS, status);
        report("first_timing_done", status[12]);
        if (status[2]) begin
            short_setting = 1 - short_setting;
            host.write(CTRL, 32'h0000_002A | 32'(short_setting));
            host.read(STATUS, status);
            report("cleared", status[2] == 1'b0 && status[12] == 1'b0);
            wait_status(32'h0000_000E);
            repeat (136) @(posedge clk);
            report_errcnt();
        end
        final_report();
    endtask

    // whole scan read back through POINT, then traffic from the trained codes
    task automatic run_scan();
        int points;

        bring_up_receiver();
        if (status[2]) begin
            host.read(CODES, value);
            report("trained_vref_code", value[22:16]);
            host.read(TRIM, value);
            report("trained_trim_code", value[7:0]);
            host.write(SCAN, {7'd0, 1'b1, 8'(scan_words), 8'(scan_trim_step), 1'b0, 7'(scan_vref_step)});
            host.read(SCAN, value);
            report("scan_register", value);
            points = 0;
            forever begin
                host.read(POINT, value);
                if (value[31]) begin
                    $display("scan_point %0d %0d %0d", value[30:24], value[23:16], value[15:0]);
                    points++;
                end else begin
                    host.read(STATUS, status);
                    if (status[15] || !status[14]) break;
                end
            end
            report("points", points);
            report("scan_busy", status[14]);
            report("scan_done", status[15]);
            host.read(POINT, value);
            report("point_after", value);
            repeat (136) @(posedge clk);
            report_locked("locked_after");
            report_errcnt();
        end
        final_report();
    endtask

    // a setting change after five points of a scan, with the scan waiting on the sixth
    task automatic run_scan_abort();
        int points;

        bring_up_receiver();
        if (status[2]) begin
            host.read(TRIM, value);
            report("trained_trim_code", value[7:0]);
            host.write(SCAN, {7'd0, 1'b1, 8'(scan_words), 8'(scan_trim_step), 1'b0, 7'(scan_vref_step)});
            points = 0;
            while (points < 5) begin
                host.read(POINT, value);
                if (value[31]) points++;
            end
            repeat (60) @(posedge clk);
            report("scan_trim_code", trim_code);
            short_setting = 1 - short_setting;
            host.write(CTRL, 32'h0000_002A | 32'(short_setting));
            repeat (4) @(posedge clk);
            host.read(STATUS, status);
            report("aborted", status[15:14] == 2'd0);
            host.read(POINT, value);
            report("point_after_abort", value[31]);
            wait_status(32'h0000_000E);
            repeat (136) @(posedge clk);
            report_errcnt();
        end
        final_report();
    endtask

    task automatic run_regs();
        logic [31:0] codes;

        host.read(CTRL, value);
        check("ctrl_reset", value == 32'd0);
        host.read(CODES, value);
        check("codes_reset", value == {9'd0, 7'd106, 2'd0, 6'd38, 2'd0, 6'd38});
        host.read(STATUS, value);
        check("status_reset", value == 32'd0);
        host.read(ERRCNT + 8'd28, value);
        check("errcnt_reset", value == 32'd0);
        host.read(ZQCTRL, value);
        check("zqctrl_reset", value == 32'd100000);
        host.read(ZQSTAT, value);
        check("zqstat_reset", value == {16'd0, 2'd0, 6'd38, 2'd0, 6'd38});
        check("pready", pready == 1'b1);

        // CTRL fields read back and reach the analog side; start reads back as 0
        host.write(CTRL, 32'h0000_007B);
        host.read(CTRL, value);
        check("ctrl_readback", value == 32'h0000_007B);
        check("ctrl_setting_port", setting == 1'b1 && odt_en == 1'b1);
        host.write(CTRL, 32'h0000_0002);
        host.read(CTRL, value);
        check("ctrl_clear", value == 32'h0000_0002 && setting == 1'b0 && odt_en == 1'b1);

        // CODES override reaches the live ports and leaves the ZQ leg alone
        codes = {9'd0, 7'd93, 2'd0, 6'd17, 2'd0, 6'd45};
        host.write(CODES, codes | 32'hFF80_C0C0);
        host.read(CODES, value);
        check("codes_readback", value == codes);
        check("codes_override_ports", pd_code == 6'd45 && pu_code == 6'd17 && vref_code == 7'd93);
        check("codes_not_zq_leg", zq_pd_code == 6'd38 && zq_pu_code == 6'd38);
        host.write(CODES, 32'h007F_3F00);
        check("codes_override_ports_2", pd_code == 6'd0 && pu_code == 6'd63 && vref_code == 7'd127);

        // ZQ interval: 20 bits read back, the rest ignored; ZQSTAT ignores writes
        host.write(ZQCTRL, 32'hFFF1_2345);
        host.read(ZQCTRL, value);
        check("zqctrl_readback", value == 32'h0001_2345);
        host.write(ZQSTAT, 32'hFFFF_FFFF);
        host.read(ZQSTAT, value);
        check("zqstat_read_only", value == {16'd0, 2'd0, 6'd38, 2'd0, 6'd38});

        // unmapped address reads 0, STATUS ignores writes
        host.read(8'hFC, value);
        check("unmapped_read", value == 32'd0);
        host.write(STATUS, 32'hFFFF_FFFF);
        host.read(STATUS, value);
        check("status_read_only", value == 32'd0);

        // timing registers after reset
        host.read(TRIM, value);
        check("trim_reset", value == 32'd0 && trim_code == 8'd0);
        host.read(DESKEW, value);
        check("deskew0_reset", value == 32'h1010_1010);
        host.read(DESKEW + 8'd4, value);
        check("deskew1_reset", value == 32'h1010_1010);
        check("deskew_port_reset", deskew_code == {8{5'd16}});
        host.read(CENTRE, value);
        check("centre0_reset", value == 32'd0);
        host.read(CENTRE + 8'd4, value);
        check("centre1_reset", value == 32'd0);
        host.read(TIMING, value);
        check("timing_reset", value == 32'h0000_00FF);
        host.read(SCAN, value);
        check("scan_reset", value == 32'h0020_0808);
        host.read(POINT, value);
        check("point_reset", value == 32'd0);

        // TRIM override reaches the port, upper bits ignored
        host.write(TRIM, 32'hFFFF_FFA7);
        host.read(TRIM, value);
        check("trim_readback", value == 32'h0000_00A7 && trim_code == 8'hA7);
        check("trim_leaves_codes", vref_code == 7'd127 && pd_code == 6'd0);

        // deskew fields: DQ k on port bits 5k+4:5k, 5 bits a field
        host.write(DESKEW, 32'hFF1E_E203);
        host.write(DESKEW + 8'd4, 32'h0B1F_0011);
        host.read(DESKEW, value);
        check("deskew0_readback", value == 32'h1F1E_0203);
        host.read(DESKEW + 8'd4, value);
        check("deskew1_readback", value == 32'h0B1F_0011);
        check("deskew_port", deskew_code == {5'd11, 5'd31, 5'd0, 5'd17, 5'd31, 5'd30, 5'd2, 5'd3});

        // read-only timing registers ignore writes; a scan can't start outside traffic
        host.write(CENTRE, 32'hFFFF_FFFF);
        host.write(TIMING, 32'hFFFF_FFFF);
        host.write(POINT, 32'hFFFF_FFFF);
        host.read(CENTRE, value);
        check("centre_read_only", value == 32'd0);
        host.read(TIMING, value);
        check("timing_read_only", value == 32'h0000_00FF);
        host.write(SCAN, 32'h0110_0402);
        host.read(SCAN, value);
        check("scan_readback", value == 32'h0010_0402);
        host.read(STATUS, value);
        check("scan_refused_idle", value[15:14] == 2'd0 && trim_code == 8'hA7 && vref_code == 7'd127);
        host.read(POINT, value);
        check("no_point_idle", value == 32'd0);
    endtask

    initial begin
        if (!$value$plusargs("case=%s", test_case)) test_case = "train";
        if (!$value$plusargs("setting=%d", short_setting)) short_setting = 0;
        if (!$value$plusargs("stream=%d", stream)) stream = 0;
        if (!$value$plusargs("cycles=%d", limit)) limit = 60000;
        if (!$value$plusargs("pause=%d", pause_cycles)) pause_cycles = 50;
        if (!$value$plusargs("interval=%d", interval)) interval = 1000;
        if (!$value$plusargs("hold=%d", hold)) hold = 2000;
        if (!$value$plusargs("temperatures=%d", temperatures)) temperatures = 1;
        if (!$value$plusargs("trim=%d", initial_trim)) initial_trim = -1;
        if (!$value$plusargs("vref_step=%d", scan_vref_step)) scan_vref_step = 8;
        if (!$value$plusargs("trim_step=%d", scan_trim_step)) scan_trim_step = 8;
        if (!$value$plusargs("words=%d", scan_words)) scan_words = 32;
        for (int index = 0; index < 8; index++) error_words[index] = 0;

        repeat (4) @(posedge clk);
        #1 rst_n = 1'b1;
        repeat (4) @(posedge clk);

        if (test_case == "train") run_train();
        else if (test_case == "zq") run_zq();
        else if (test_case == "regs") run_regs();
        else if (test_case == "override") run_pullup_access(CODES, {9'd0, 7'd93, 2'd0, 6'd38, 2'd0, 6'd10});
        else if (test_case == "restart") run_pullup_access(CTRL, 32'h0000_0014);
        else if (test_case == "pause") run_pause();
        else if (test_case == "reseed") run_reseed();
        else if (test_case == "drift") run_drift();
        else if (test_case == "change") run_change();
        else if (test_case == "scan") run_scan();
        else if (test_case == "scan_abort") run_scan_abort();
        else $display("error unknown case %s", test_case);
        $display("end %0d", cycle);
        $finish(0);
    end

endmodule
