// ZQ comparator as seen by the logic: decisions from the tables that the Python model writes
// (pd_compare.mem one bit per pull-down code, pu_compare.mem one bit per pd_code * 64 + pu_code).
// Each rising edge of zq_clk logs one search step. An edge less than SETTLE clock periods after
// a code or phase change is logged as early, and the output then goes unknown.
`timescale 1ns / 1ps
module zq_model #(
    parameter string  NAME   = "zq",
    parameter int     SETTLE = 16,
    parameter real    PERIOD = 10.0
) (
    input  logic       clk,
    input  logic [5:0] pd_code,
    input  logic [5:0] pu_code,
    input  logic       zq_phase,
    input  logic       zq_clk,
    output logic       zq_out
);

    logic   pd_table [0:63];
    logic   pu_table [0:4095];
    string  folder;
    realtime changed;
    longint cycle;
    logic   decision;

    initial begin
        if (!$value$plusargs("tables=%s", folder)) begin
            $display("error no +tables folder");
            $finish(0);
        end
        $readmemb({folder, "/pd_compare.mem"}, pd_table);
        $readmemb({folder, "/pu_compare.mem"}, pu_table);
        zq_out = 1'b0;
        changed = 0;
        cycle = 0;
    end

    always @(posedge clk) cycle <= cycle + 1;

    always @(pd_code or pu_code or zq_phase) changed = $realtime;

    // StrongARM decision on the rising edge; the SR latch holds it through precharge
    always @(posedge zq_clk) begin
        decision = zq_phase ? pu_table[{pd_code, pu_code}] : pd_table[pd_code];
        if ($realtime - changed < SETTLE * PERIOD - 0.001) begin
            $display("zq_early %s %0d", NAME, cycle);
            decision = 1'bx;
        end
        $display("zq_step %s %0d %0d %0d %b %0d", NAME, zq_phase, pd_code, pu_code, decision, cycle);
        zq_out <= #2 decision;
    end

endmodule
