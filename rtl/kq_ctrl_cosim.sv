// -----------------------------------------------------------------------------
// kq_ctrl_cosim.sv -- kq_ctrl with one input and one output vector
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim maps the vectors most significant bit first, so the deck lists
// clk rst_n wr en_d code_d[5:0], then en code[5:0] ready.
module kq_ctrl_cosim (
    input  logic [9:0]  inputs,
    output logic [7:0]  outputs
);

    kq_ctrl control (
        .clk    (inputs[9]),
        .rst_n  (inputs[8]),
        .wr     (inputs[7]),
        .en_d   (inputs[6]),
        .code_d (inputs[5:0]),
        .en     (outputs[7]),
        .code   (outputs[6:1]),
        .ready  (outputs[0])
    );

endmodule
