// Logic of the byte slice as it is placed: byte_ctrl, the transmit gearbox for the eight DQs and
// both strobe lanes, and the receive gearbox. d carries DQ k on bits 4k+3:4k, the strobe's true
// lane on 35:32 and its complement on 39:36, each to its own serializer.
module byte_logic (
    input  logic         clk,
    input  logic         rst_n,

    // register port
    input  logic [7:0]   paddr,
    input  logic         pwrite,
    input  logic [31:0]  pwdata,
    output logic [31:0]  prdata,
    input  logic         psel,
    input  logic         penable,
    output logic         pready,

    // analog controls
    output logic [5:0]   pd_code,
    output logic [5:0]   pu_code,
    output logic [6:0]   vref_code,
    output logic [7:0]   trim_code,
    output logic [39:0]  deskew_code,
    output logic [5:0]   zq_pd_code,
    output logic [5:0]   zq_pu_code,
    output logic         setting,
    output logic         odt_en,
    output logic         zq_phase,
    output logic         zq_clk,
    input  logic         zq_out,

    // serializers
    input  logic         ck400,
    output logic [39:0]  d,

    // sampler outputs and the strobe
    input  logic         dqs,
    input  logic [7:0]   q_rise,
    input  logic [7:0]   q_fall
);

    localparam logic [15:0] STROBE_TRUE = 16'h5555;
    localparam logic [15:0] STROBE_COMP = 16'hAAAA;

    logic [127:0] tx_data;
    logic [127:0] rx_data;
    logic         strobe_en;
    logic         strobe_on;
    logic [15:0]  strobe_true;
    logic [15:0]  strobe_comp;

    byte_ctrl u_ctrl (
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

    // strobe words
    // strobe_en is decoded from the sequencer state one cycle ahead of the first PRBS word, so
    // a flop lines the strobe up with the data and keeps the decode out of the 1.25 ns path
    // into the gearbox.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            strobe_on <= 1'b0;
        end else begin
            strobe_on <= strobe_en;
        end
    end

    assign strobe_true = strobe_on ? STROBE_TRUE : 16'h0000;
    assign strobe_comp = strobe_on ? STROBE_COMP : 16'hFFFF;

    // the complement lane idles high, in reset as well
    tx_gearbox #(
        .LANES      (10),
        .RESET_HIGH (10'b10_0000_0000)
    ) u_tx (
        .clk   (clk),
        .ck400 (ck400),
        .rst_n (rst_n),
        .words ({strobe_comp, strobe_true, tx_data}),
        .d     (d)
    );

    rx_gearbox u_rx (
        .dqs    (dqs),
        .q_rise (q_rise),
        .q_fall (q_fall),
        .clk    (clk),
        .rst_n  (rst_n),
        .words  (rx_data)
    );

endmodule
