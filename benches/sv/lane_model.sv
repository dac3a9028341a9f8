// Eight DQs from the partner's words to the receiver's words, LATENCY cycles later as through the
// serializers, the line and the receive gearbox. A word picks up as many bit errors as the error
// table of the receiver's setting gives at the trim and Vref codes of the cycle it is sliced in
// (timing_long.mem and timing_short.mem, trim * 128 + vref). DQ k sees the table at its trim code
// less its own skew from trim_skew.mem, held to the ends of the range. A stopped strobe leaves
// every SR latch on its last decision, so the words go constant. stream: 0 healthy, 1 stuck at 0,
// 2 stuck at 1, 3 strobe stopped. flip inverts bits of the words as they leave.
`timescale 1ns / 1ps
module lane_model #(
    parameter int LATENCY = 4
) (
    input  logic         clk,
    input  logic [127:0] tx_data,
    input  logic         strobe_en,
    input  logic [6:0]   vref_code,
    input  logic [7:0]   trim_code,
    input  logic         setting,
    input  logic [1:0]   stream,
    input  logic [127:0] flip,
    output logic [127:0] rx_data
);

    logic [4:0]   long_errors [0:32767];
    logic [4:0]   short_errors [0:32767];
    logic [15:0]  skew [0:7];
    string        folder;
    logic [127:0] sliced;
    logic [127:0] pipe [LATENCY];

    initial begin
        if (!$value$plusargs("tables=%s", folder)) begin
            $display("error no +tables folder");
            $finish(0);
        end
        $readmemh({folder, "/timing_long.mem"}, long_errors);
        $readmemh({folder, "/timing_short.mem"}, short_errors);
        $readmemh({folder, "/trim_skew.mem"}, skew);
        sliced = '0;
        for (int stage = 0; stage < LATENCY; stage++) pipe[stage] = '0;
    end

    // bit errors of DQ lane's next word at the codes of this cycle
    function automatic logic [15:0] error_mask(input int lane);
        int trim;
        logic [4:0] count;
        trim = int'(trim_code) - int'($signed(skew[lane]));
        if (trim < 0) trim = 0;
        if (trim > 255) trim = 255;
        count = setting ? short_errors[trim * 128 + int'(vref_code)]
                        : long_errors[trim * 128 + int'(vref_code)];
        return (count >= 5'd16) ? 16'hFFFF : 16'((17'd1 << count) - 17'd1);
    endfunction

    // slicers
    always @(posedge clk) begin
        for (int lane = 0; lane < 8; lane++) begin
            case (stream)
                2'd1: sliced[16 * lane +: 16] <= 16'h0000;
                2'd2: sliced[16 * lane +: 16] <= 16'hFFFF;
                2'd3: sliced[16 * lane +: 16] <= {16{sliced[16 * lane + 15]}};
                default: begin
                    if (strobe_en) begin
                        sliced[16 * lane +: 16] <= tx_data[16 * lane +: 16] ^ error_mask(lane);
                    end else begin
                        sliced[16 * lane +: 16] <= {16{sliced[16 * lane + 15]}};
                    end
                end
            endcase
        end
    end

    // the rest of the way to the receiver's words
    always @(posedge clk) begin
        pipe[0] <= sliced;
        for (int stage = 1; stage < LATENCY; stage++) pipe[stage] <= pipe[stage - 1];
    end

    assign rx_data = pipe[LATENCY - 1] ^ flip;

endmodule
