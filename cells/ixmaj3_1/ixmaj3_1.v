// ixmaj3_1: three-input majority voter
module ixmaj3_1 (A, B, C, Y);
    input A, B, C;
    output Y;

    assign Y = (A & B) | (A & C) | (B & C);
endmodule
