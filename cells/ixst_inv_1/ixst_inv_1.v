// ixst_inv_1: Schmitt inverter
module ixst_inv_1 (A, Y);
    input A;
    output Y;

    not (Y, A);
endmodule
