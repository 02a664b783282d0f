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
endmodule
`endcelldefine
