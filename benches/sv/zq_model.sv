// ZQ comparator as seen by the logic: decisions from the tables that the Python model writes
// (pd_compare.mem one bit per pull-down code, pu_compare.mem one bit per pd_code * 64 + pu_code),
// one table of each per temperature, the tables of temperature k from entry 64k and 4096k on.
// Each rising edge of zq_clk logs one search step. An edge less than SETTLE clock periods after
// a code or phase change is logged as early, and the output then goes unknown.
`timescale 1ns / 1ps
module zq_model #(
    parameter string  NAME         = "zq",
    parameter int     SETTLE       = 16,
    parameter real    PERIOD       = 10.0,
    parameter int     TEMPERATURES = 16
) (
    input  logic       clk,
    input  logic [5:0] pd_code,
    input  logic [5:0] pu_code,
    input  logic       zq_phase,
    input  logic       zq_clk,
    input  logic [3:0] temperature,
    output logic       zq_out
);

    logic   pd_table [0:64*TEMPERATURES-1];
    logic   pu_table [0:4096*TEMPERATURES-1];
    string  folder;
    int     count;
    realtime changed;
    longint cycle;
    logic   decision;

    initial begin
        if (!$value$plusargs("tables=%s", folder)) begin
            $display("error no +tables folder");
            $finish(0);
        end
        if (!$value$plusargs("temperatures=%d", count)) count = 1;
        if (count < 1 || count > TEMPERATURES) begin
            $display("error %0d temperatures", count);
            $finish(0);
        end
        $readmemb({folder, "/pd_compare.mem"}, pd_table, 0, 64 * count - 1);
        $readmemb({folder, "/pu_compare.mem"}, pu_table, 0, 4096 * count - 1);
        zq_out = 1'b0;
        changed = 0;
        cycle = 0;
    end

    always @(posedge clk) cycle <= cycle + 1;

    always @(pd_code or pu_code or zq_phase) changed = $realtime;

    // StrongARM decision on the rising edge; the SR latch holds it through precharge
    always @(posedge zq_clk) begin
        if (temperature >= count) begin
            $display("error temperature %0d of %0d", temperature, count);
            $finish(0);
        end
        decision = zq_phase ? pu_table[4096 * temperature + {pd_code, pu_code}]
                            : pd_table[64 * temperature + pd_code];
        if ($realtime - changed < SETTLE * PERIOD - 0.001) begin
            $display("zq_early %s %0d", NAME, cycle);
            decision = 1'bx;
        end
        $display("zq_step %s %0d %0d %0d %b %0d", NAME, zq_phase, pd_code, pu_code, decision, cycle);
        zq_out <= #2 decision;
    end

endmodule
