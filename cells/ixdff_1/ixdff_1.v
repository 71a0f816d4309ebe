// ixdff_1: rising-edge D flip-flop without reset
module ixdff_1 (CLK, D, Q);
    input CLK, D;
    output reg Q;

    always @(posedge CLK)
        Q <= D;
endmodule
