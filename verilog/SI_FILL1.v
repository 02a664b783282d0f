`timescale 1ns / 1ps
`celldefine
module SI_FILL1 ();
endmodule
`endcelldefine
