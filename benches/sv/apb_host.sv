// Register accesses as software makes them, driven on falling edges
`timescale 1ns / 1ps
module apb_host (
    input  logic        clk,
    output logic [7:0]  paddr,
    output logic        pwrite,
    output logic [31:0] pwdata,
    input  logic [31:0] prdata,
    output logic        psel,
    output logic        penable,
    input  logic        pready
);

    initial begin
        paddr = '0;
        pwrite = 1'b0;
        pwdata = '0;
        psel = 1'b0;
        penable = 1'b0;
    end

    task automatic access(input logic [7:0] address, input logic write, input logic [31:0] data,
                          output logic [31:0] value);
        @(negedge clk);
        paddr = address;
        pwrite = write;
        pwdata = data;
        psel = 1'b1;
        penable = 1'b0;
        @(negedge clk);
        penable = 1'b1;
        #1;
        while (!pready) begin
            @(negedge clk);
            #1;
        end
        value = prdata;
        @(negedge clk);
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
    endtask

    task automatic write(input logic [7:0] address, input logic [31:0] data);
        logic [31:0] ignored;
        access(address, 1'b1, data, ignored);
    endtask

    task automatic read(input logic [7:0] address, output logic [31:0] value);
        access(address, 1'b0, 32'd0, value);
    endtask

endmodule
