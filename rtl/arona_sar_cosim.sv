// ARONA trim search for d_cosim
`timescale 1ns/1ps

module arona_sar_cosim (
    input  logic [2:0] in,
    output logic [8:0] out
);

    arona_sar search (
        .clk      (in[2]),
        .en       (in[1]),
        .cmp      (in[0]),
        .code     (out[8:4]),
        .cal_done (out[3]),
        .az       (out[2]),
        .test     (out[1]),
        .latch    (out[0])
    );

endmodule
