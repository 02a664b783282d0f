`timescale 1ns / 1ps
`celldefine
module SI_BUF_X2 (A, X);
    input A;
    output X;

    buf (X, A);
endmodule
`endcelldefine
