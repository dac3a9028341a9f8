// Sixteen PRBS7 steps (x^7 + x^6 + 1); word bit 0 is sent first
module prbs7_step (
    input  logic [6:0]  state,
    output logic [15:0] word,
    output logic [6:0]  next_state
);

    // The recurrence unrolled: every bit is the parity of a fixed set of state bits. A loop
    // over sixteen steps is the same logic but costs Icarus tens of times more per cycle.
    assign word[0]  = ^(state & 7'b1100000);
    assign word[1]  = ^(state & 7'b0110000);
    assign word[2]  = ^(state & 7'b0011000);
    assign word[3]  = ^(state & 7'b0001100);
    assign word[4]  = ^(state & 7'b0000110);
    assign word[5]  = ^(state & 7'b0000011);
    assign word[6]  = ^(state & 7'b1100001);
    assign word[7]  = ^(state & 7'b1010000);
    assign word[8]  = ^(state & 7'b0101000);
    assign word[9]  = ^(state & 7'b0010100);
    assign word[10] = ^(state & 7'b0001010);
    assign word[11] = ^(state & 7'b0000101);
    assign word[12] = ^(state & 7'b1100010);
    assign word[13] = ^(state & 7'b0110001);
    assign word[14] = ^(state & 7'b1111000);
    assign word[15] = ^(state & 7'b0111100);

    // the last seven bits sent, newest in bit 0
    assign next_state = {word[9], word[10], word[11], word[12], word[13], word[14], word[15]};

endmodule
