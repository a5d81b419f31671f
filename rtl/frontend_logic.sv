// Front-end logic: trim search, then DC tracking
`timescale 1ns / 1ps

module frontend_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       done,
    output logic [9:0] dc_code
);

    trim_sar search (
        .clk  (clk),
        .rst_n(rst_n),
        .cmp  (cmp),
        .code (code),
        .done (done)
    );

    // DONE is a register of the search, so tracking starts on the edge after it rises.
    dc_track track (
        .clk    (clk),
        .rst_n  (rst_n),
        .enable (done),
        .cmp    (cmp),
        .dc_code(dc_code)
    );

endmodule
