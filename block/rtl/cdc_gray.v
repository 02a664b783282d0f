module cdc_gray (
    input  wire       clk_core,
    input  wire       rst_core_n,
    input  wire [3:0] gray_aon,
    input  wire       ready_aon,
    output wire [3:0] gray_core,
    output wire       gray_core_top_n,
    output wire       ready_core,
    output wire       ready_core_n,
    output wire [1:0] block_id
);

    wire [3:0] gray_sync;
    wire       ready_sync;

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

    SI_INV_X1 top_invert (
        .A(gray_sync[3]),
        .Y(gray_core_top_n)
    );

    // The always-on domain's ready level needs no reset: it is sampled
    // on every core edge, and two edges after power-up it is valid.
    SI_SYNC2_X1 ready_crossing (
        .CLK(clk_core),
        .D(ready_aon),
        .Q(ready_sync)
    );

    SI_INV_X2 ready_invert (
        .A(ready_sync),
        .Y(ready_core_n)
    );

    SI_INV_X4 ready_drive (
        .A(ready_core_n),
        .Y(ready_core)
    );

    SI_TIEHL tie (
        .HI(block_id[0]),
        .LO(block_id[1])
    );

endmodule
