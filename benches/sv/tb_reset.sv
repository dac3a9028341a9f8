// Reset test: every output bit of byte_logic must be 0 or 1 in reset, after it, during register
// reads and after setting changes, while the analog-facing inputs (zq_out and the slicer outputs)
// stay unknown and both fast clocks run. At every sample the strobe's two serializer lanes must
// carry opposite bits.
`timescale 1ns / 1ps
module tb_reset;

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic [7:0]   paddr = 8'd0;
    logic         pwrite = 1'b0;
    logic [31:0]  pwdata = 32'd0;
    logic         psel = 1'b0;
    logic         penable = 1'b0;
    logic [31:0]  prdata;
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
    logic         ck400 = 1'b1;
    logic         dqs = 1'b0;
    logic [39:0]  d;

    logic [155:0] outputs;
    logic [155:0] unknown = '0;
    int           samples = 0;
    int           strobe_equal = 0;

    always #5 clk = ~clk;
    always #1.25 ck400 = ~ck400;
    // the strobe at an arbitrary phase to clk
    initial #0.3 forever #0.625 dqs = ~dqs;

    byte_logic dut (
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
        .zq_out      (1'bx),
        .ck400       (ck400),
        .d           (d),
        .dqs         (dqs),
        .q_rise      (8'bx),
        .q_fall      (8'bx)
    );

    assign outputs = {prdata, pready, pd_code, pu_code, vref_code, trim_code, deskew_code, zq_pd_code,
                      zq_pu_code, setting, odt_en, zq_phase, zq_clk, d};

    // strobe true lane on d[35:32], complement on d[39:36]
    task automatic sample();
        for (int index = 0; index < $bits(outputs); index++) begin
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) unknown[index] = 1'b1;
        end
        if ((d[35:32] ^ d[39:36]) !== 4'hF) strobe_equal++;
        samples++;
    endtask

    task automatic write(input logic [7:0] address, input logic [31:0] data);
        paddr = address;
        pwdata = data;
        pwrite = 1'b1;
        psel = 1'b1;
        @(negedge clk);
        penable = 1'b1;
        @(negedge clk);
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
        sample();
    endtask

    initial begin
        // in reset
        repeat (3) @(negedge clk);
        sample();

        // out of reset, idle
        rst_n = 1'b1;
        repeat (40) begin
            @(negedge clk);
            sample();
        end

        // every register read, in the access phase
        for (int address = 0; address <= 8'h50; address += 4) begin
            paddr = 8'(address);
            psel = 1'b1;
            @(negedge clk);
            sample();
            penable = 1'b1;
            @(negedge clk);
            sample();
            psel = 1'b0;
            penable = 1'b0;
        end

        // setting changes, each followed by a few idle cycles with both fast clocks running
        for (int change = 0; change < 4; change++) begin
            write(8'h00, 32'(~change & 1) | 32'h2);
            repeat (10) begin
                @(negedge clk);
                sample();
            end
        end

        for (int index = 0; index < $bits(outputs); index++) begin
            if (unknown[index]) $display("unknown_bit %0d", index);
        end
        $display("outputs %0d %0d %0d", $bits(outputs), $countones(unknown), samples);
        $display("strobe %0d %0d", samples, strobe_equal);
        $display("end %0d", samples);
        $finish(0);
    end

endmodule
