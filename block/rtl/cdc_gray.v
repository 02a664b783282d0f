module cdc_gray (
    input  wire       clk_core,
    input  wire       rst_core_n,
    input  wire [3:0] gray_aon,
    output wire [3:0] gray_core,
    output wire       gray_core_top_n,
    output wire [1:0] block_id
);

    wire [3:0] gray_sync;

    genvar index;
    generate
        for (index = 0; index < 4; index = index + 1) begin : crossing
            SI_SYNC2R_X1 sync (
                .CLK(clk_core),
                .RN(rst_core_n),
                .D(gray_aon[index]),
                .Q(gray_sync[index])
            );

            SI_BUF_X2 drive (
                .A(gray_sync[index]),
                .X(gray_core[index])
            );
        end
    endgenerate

    assign gray_core_top_n = ~gray_sync[3];

    SI_TIEHL tie (
        .HI(block_id[0]),
        .LO(block_id[1])
    );

endmodule
