// Eight DQs from the partner's words to the receiver's words, LATENCY cycles later as through the
// serializers, the line and the receive gearbox. A word picks up as many bit errors as the error
// table of the receiver's setting gives at the Vref code of the cycle it is sliced in
// (vref_long.mem and vref_short.mem, from the eye window of the model). A stopped strobe leaves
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
    input  logic         setting,
    input  logic [1:0]   stream,
    input  logic [127:0] flip,
    output logic [127:0] rx_data
);

    logic [4:0]   long_errors [0:127];
    logic [4:0]   short_errors [0:127];
    string        folder;
    logic [4:0]   count;
    logic [15:0]  mask;
    logic [127:0] sliced;
    logic [127:0] pipe [LATENCY];

    initial begin
        if (!$value$plusargs("tables=%s", folder)) begin
            $display("error no +tables folder");
            $finish(0);
        end
        $readmemh({folder, "/vref_long.mem"}, long_errors);
        $readmemh({folder, "/vref_short.mem"}, short_errors);
        sliced = '0;
        for (int stage = 0; stage < LATENCY; stage++) pipe[stage] = '0;
    end

    assign count = setting ? short_errors[vref_code] : long_errors[vref_code];
    assign mask = (count >= 5'd16) ? 16'hFFFF : 16'((17'd1 << count) - 17'd1);

    // slicers
    always @(posedge clk) begin
        for (int lane = 0; lane < 8; lane++) begin
            case (stream)
                2'd1: sliced[16 * lane +: 16] <= 16'h0000;
                2'd2: sliced[16 * lane +: 16] <= 16'hFFFF;
                2'd3: sliced[16 * lane +: 16] <= {16{sliced[16 * lane + 15]}};
                default: begin
                    if (strobe_en) begin
                        sliced[16 * lane +: 16] <= tx_data[16 * lane +: 16] ^ mask;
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
