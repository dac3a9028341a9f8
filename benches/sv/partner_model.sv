// Partner that sends PRBS7 on eight DQs from prbs_words.mem, the 127-word period of the
// model's bit stream (model/bits.py), lane k starting 9k words into it. While pause is high it
// stops its strobe and holds its place, as a generator does when it stops sending, so the
// stream resumes with the word after the last one sent.
`timescale 1ns / 1ps
module partner_model (
    input  logic         clk,
    input  logic         pause,
    output logic [127:0] tx_data,
    output logic         strobe_en
);

    logic [15:0] period [0:126];
    string       folder;
    int          position;

    initial begin
        if (!$value$plusargs("tables=%s", folder)) begin
            $display("error no +tables folder");
            $finish(0);
        end
        $readmemh({folder, "/prbs_words.mem"}, period);
        position = 0;
        tx_data = '0;
        strobe_en = 1'b1;
    end

    always @(posedge clk) begin
        for (int lane = 0; lane < 8; lane++) begin
            tx_data[16 * lane +: 16] <= period[(position + 9 * lane) % 127];
        end
        if (!pause) position <= (position + 1) % 127;
        strobe_en <= !pause;
    end

endmodule
