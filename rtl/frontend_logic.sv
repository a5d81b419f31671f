// Front-end logic: trim search, then DC tracking
`timescale 1ns / 1ps

module frontend_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       done,
    output logic [9:0] dc_code,
    output logic       la_hold
);

    logic acquiring;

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
        .dc_code(dc_code),
        .acquiring(acquiring)
    );

    // The limiting amplifier's offset loop holds while the output is off centre by design: during
    // the search and while the fast gear moves dc_code. Otherwise it would integrate the front
    // end's offset and take as long again to unwind it once the output is centred.
    assign la_hold = !done || acquiring;

endmodule
