// datasheet test: a module header with parameters, groups and a lint waiver
module small_top #(
    parameter int DEPTH = 4
) (
    input  logic         clk,
    input  logic         rst_n,

    // register port
    input  logic [7:0]   paddr,
    /* verilator lint_off UNUSEDSIGNAL */
    // bits that no register holds
    input  logic [31:0]  pwdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0]  prdata,

    // analog controls
    output logic [DEPTH-1:0] code,
    input  logic         zq_out, spare_in
);
    assign prdata = '0;
endmodule
