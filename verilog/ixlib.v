// Written by python -m ixlib.verilog from cells/CELL/CELL.v and ixlib_typ_1p20V_25C.lib; delays at input slew 0.0966 ns, load 0.0234 pF; timing checks at slew 0.0966 ns
`timescale 1ns / 1ps

// ixst_inv_1: Schmitt inverter
module ixst_inv_1 (A, Y);
    input A;
    output Y;

    not (Y, A);

    specify
        (A => Y) = (0.470, 0.306);
    endspecify
endmodule


// ixmaj3_1: three-input majority voter
module ixmaj3_1 (A, B, C, Y);
    input A, B, C;
    output Y;

    assign Y = (A & B) | (A & C) | (B & C);

    specify
        (A => Y) = (0.286, 0.319);
        (B => Y) = (0.283, 0.309);
        (C => Y) = (0.286, 0.314);
    endspecify
endmodule


// ixstmaj3_1: three-input majority voter with Schmitt feedback
module ixstmaj3_1 (A, B, C, Y);
    input A, B, C;
    output Y;

    assign Y = (A & B) | (A & C) | (B & C);

    specify
        (A => Y) = (0.674, 0.635);
        (B => Y) = (0.680, 0.640);
        (C => Y) = (0.662, 0.657);
    endspecify
endmodule


// ixdff_1: rising-edge D flip-flop without reset
module ixdff_1 (CLK, D, Q);
    input CLK, D;
    output reg Q;

    always @(posedge CLK)
        Q <= D;

    specify
        (posedge CLK => (Q : D)) = (0.349, 0.383);
        $setuphold(posedge CLK, posedge D, 0.084, -0.041);
        $setuphold(posedge CLK, negedge D, 0.059, 0.014);
        $width(posedge CLK, 0.154);
        $width(negedge CLK, 0.170);
    endspecify
endmodule
