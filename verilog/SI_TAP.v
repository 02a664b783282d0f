`timescale 1ns / 1ps
`celldefine
module SI_TAP ();
endmodule
`endcelldefine
