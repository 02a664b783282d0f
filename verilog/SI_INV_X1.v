`timescale 1ns / 1ps
`celldefine
module SI_INV_X1 (A, Y);
    input A;
    output Y;

    not (Y, A);
endmodule
`endcelldefine
