// Two-flop synchroniser, on the rising clock edge or, with FALLING set, on the falling one
module sync2 #(
    parameter bit FALLING = 1'b0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);

    logic first;

    if (FALLING) begin : g_falling
        always_ff @(negedge clk or negedge rst_n) begin
            if (!rst_n) begin
                first <= 1'b0;
                q     <= 1'b0;
            end else begin
                first <= d;
                q     <= first;
            end
        end
    end else begin : g_rising
        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                first <= 1'b0;
                q     <= 1'b0;
            end else begin
                first <= d;
                q     <= first;
            end
        end
    end

endmodule
