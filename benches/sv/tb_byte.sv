// One byte_ctrl against the ZQ comparator model and a PRBS7 partner. The tables come from the
// Python side of the same run (benches/icarus.py writes them from model/zq_loop.py and the
// Vref eye window). +case=train brings the byte up as a receiver, +case=zq as a transmitter
// (calibration only), +case=regs exercises the register port.
`timescale 1ns / 1ps
module tb_byte;

    localparam logic [7:0] CTRL   = 8'h00;
    localparam logic [7:0] CODES  = 8'h04;
    localparam logic [7:0] STATUS = 8'h08;
    localparam logic [7:0] ERRCNT = 8'h10;

    // vref_train state that books a finished code
    localparam int VREF_NEXT = 3;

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

    string        test_case;
    int           short_setting;
    int           stream;
    longint       limit;
    longint       cycle = 0;
    logic [31:0]  value;
    logic [31:0]  status;

    always #5 clk = ~clk;

    byte_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .paddr     (paddr),
        .pwrite    (pwrite),
        .pwdata    (pwdata),
        .prdata    (prdata),
        .psel      (psel),
        .penable   (penable),
        .pready    (pready),
        .pd_code   (pd_code),
        .pu_code   (pu_code),
        .vref_code (vref_code),
        .setting   (setting),
        .odt_en    (odt_en),
        .zq_phase  (zq_phase),
        .zq_clk    (zq_clk),
        .zq_out    (zq_out),
        .tx_data   (tx_data),
        .rx_data   (rx_data),
        .strobe_en (strobe_en)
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

    zq_model #(.NAME("dut")) comparator (
        .clk      (clk),
        .pd_code  (pd_code),
        .pu_code  (pu_code),
        .zq_phase (zq_phase),
        .zq_clk   (zq_clk),
        .zq_out   (zq_out)
    );

    partner_model partner (
        .clk       (clk),
        .tx_data   (partner_data),
        .strobe_en (partner_strobe)
    );

    lane_model lane (
        .clk       (clk),
        .tx_data   (partner_data),
        .strobe_en (partner_strobe),
        .vref_code (vref_code),
        .setting   (setting),
        .stream    (2'(stream)),
        .rx_data   (rx_data)
    );

    // cycle limit and unknown outputs
    always @(posedge clk) begin
        cycle <= cycle + 1;
        if (cycle >= limit) begin
            $display("timeout %0d", cycle);
            $finish(0);
        end
        if (rst_n && $isunknown({prdata, pready, pd_code, pu_code, vref_code, setting, odt_en,
                                  zq_phase, zq_clk, tx_data, strobe_en})) begin
            $display("xout %0d", cycle);
        end
    end

    // training trace
    always @(posedge clk) begin
        if (dut.u_vref.state == VREF_NEXT) begin
            $display("vref_step %0d %0d %0d", dut.u_vref.code, dut.u_vref.code_errors, cycle);
        end
    end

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
        report("cycles", cycle);
    endtask

    task automatic run_train();
        // receiver, partner already sending, PRBS counting on
        host.write(CTRL, 32'h0000_0028 | 32'(short_setting) | 32'h2 | 32'h4);
        wait_status(32'h0000_000E);
        if (status[2]) begin
            repeat (8) @(posedge clk);
            for (int lane = 0; lane < 8; lane++) host.write(ERRCNT + 8'(4 * lane), 32'd0);
            repeat (128) @(posedge clk);
            for (int lane = 0; lane < 8; lane++) begin
                host.read(ERRCNT + 8'(4 * lane), value);
                report($sformatf("errcnt%0d", lane), value[15:0]);
            end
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
                for (int lane = 0; lane < 8; lane++) begin
                    $display("tx %0d %0d %04h", lane, index, tx_data[16 * lane +: 16]);
                end
                @(posedge clk);
                #1;
            end
            repeat (2000) @(posedge clk);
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
        check("pready", pready == 1'b1);

        // CTRL fields read back and reach the analog side; start reads back as 0
        host.write(CTRL, 32'h0000_007B);
        host.read(CTRL, value);
        check("ctrl_readback", value == 32'h0000_007B);
        check("ctrl_setting_port", setting == 1'b1 && odt_en == 1'b1);
        host.write(CTRL, 32'h0000_0002);
        host.read(CTRL, value);
        check("ctrl_clear", value == 32'h0000_0002 && setting == 1'b0 && odt_en == 1'b1);

        // CODES override reaches the ports
        codes = {9'd0, 7'd93, 2'd0, 6'd17, 2'd0, 6'd45};
        host.write(CODES, codes | 32'hFF80_C0C0);
        host.read(CODES, value);
        check("codes_readback", value == codes);
        check("codes_override_ports", pd_code == 6'd45 && pu_code == 6'd17 && vref_code == 7'd93);
        host.write(CODES, 32'h007F_3F00);
        check("codes_override_ports_2", pd_code == 6'd0 && pu_code == 6'd63 && vref_code == 7'd127);

        // unmapped address reads 0, STATUS ignores writes
        host.read(8'hFC, value);
        check("unmapped_read", value == 32'd0);
        host.write(STATUS, 32'hFFFF_FFFF);
        host.read(STATUS, value);
        check("status_read_only", value == 32'd0);
    endtask

    initial begin
        if (!$value$plusargs("case=%s", test_case)) test_case = "train";
        if (!$value$plusargs("setting=%d", short_setting)) short_setting = 0;
        if (!$value$plusargs("stream=%d", stream)) stream = 0;
        if (!$value$plusargs("cycles=%d", limit)) limit = 60000;

        repeat (4) @(posedge clk);
        #1 rst_n = 1'b1;
        repeat (4) @(posedge clk);

        if (test_case == "train") run_train();
        else if (test_case == "zq") run_zq();
        else if (test_case == "regs") run_regs();
        else $display("error unknown case %s", test_case);
        $display("end %0d", cycle);
        $finish(0);
    end

endmodule
