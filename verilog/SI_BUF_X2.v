`timescale 1ns / 1ps
`celldefine
module SI_BUF_X2 (A, X);
    input A;
    output X;

    buf (X, A);
    // written by make verilog from char/specify.tcl and the tt Liberty
    specify
        (A => X) = (0.134, 0.146);
    endspecify
endmodule
`endcelldefine
