// Co-simulation wrapper of the trim search
`timescale 1ns / 1ps

module trim_sar_cosim (
    input  logic [2:0] inputs,
    output logic [6:0] outputs
);

    logic [5:0] code;
    logic       done;

    // d_cosim lists a vector most significant bit first: [clk rst_n cmp] and [done d5 .. d0]
    trim_sar search (
        .clk  (inputs[2]),
        .rst_n(inputs[1]),
        .cmp  (inputs[0]),
        .code (code),
        .done (done)
    );

    assign outputs = {done, code};

endmodule
