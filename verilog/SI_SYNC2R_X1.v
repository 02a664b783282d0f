`timescale 1ns / 1ps
`celldefine
module SI_SYNC2R_X1 (CLK, D, RN, Q);
    input CLK;
    input D;
    input RN;
    output Q;
    reg IQ1;
    reg IQ2;

    always @(posedge CLK or negedge RN) begin
        if (!RN) begin
            IQ1 <= 1'b0;
            IQ2 <= 1'b0;
        end else begin
            IQ1 <= D;
            IQ2 <= IQ1;
        end
    end

    assign Q = IQ2;
    // written by make verilog from char/specify.tcl and the tt Liberty
    specify
        (CLK => Q) = (0.471, 0.361);
        (RN => Q) = 0.302;
        $setuphold(posedge CLK, D, 0.461, 0.003);
        $recrem(posedge RN, posedge CLK, -0.040, 0.277);
        $width(posedge CLK, 1.667);
        $width(negedge CLK, 1.667);
        $width(negedge RN, 1.667);
    endspecify
endmodule
`endcelldefine
