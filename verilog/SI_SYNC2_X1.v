`timescale 1ns / 1ps
`celldefine
module SI_SYNC2_X1 (CLK, D, Q);
    input CLK;
    input D;
    output Q;
    reg IQ1;
    reg IQ2;

    always @(posedge CLK) begin
        IQ1 <= D;
        IQ2 <= IQ1;
    end

    assign Q = IQ2;
    // written by make verilog from char/specify.tcl and the tt Liberty
    specify
        (CLK => Q) = (0.441, 0.340);
        $setuphold(posedge CLK, D, 0.453, 0.001);
        $width(posedge CLK, 1.667);
        $width(negedge CLK, 1.667);
    endspecify
endmodule
`endcelldefine
