// Co-simulation wrapper of the front-end logic
`timescale 1ns / 1ps

module frontend_logic_cosim (
    input  logic [2:0]  inputs,
    output logic [17:0] outputs
);

    logic [5:0] code;
    logic       done;
    logic [9:0] dc_code;
    logic       la_hold;

    // d_cosim lists a vector most significant bit first: [clk rst_n cmp] and [done d5 .. d0 r9 .. r0 la_hold]
    frontend_logic logic_top (
        .clk    (inputs[2]),
        .rst_n  (inputs[1]),
        .cmp    (inputs[0]),
        .code   (code),
        .done   (done),
        .dc_code(dc_code),
        .la_hold(la_hold)
    );

    assign outputs = {done, code, dc_code, la_hold};

endmodule
