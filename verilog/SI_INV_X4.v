`timescale 1ns / 1ps
`celldefine
module SI_INV_X4 (A, Y);
    input A;
    output Y;

    not (Y, A);
    // written by make verilog from char/specify.tcl and the tt Liberty
    specify
        (A => Y) = (0.073, 0.041);
    endspecify
endmodule
`endcelldefine
