// Gain register for d_cosim
`timescale 1ns/1ps

// Pack the ports into one input and one output vector, most significant bit first as d_cosim lists them
module gain_register_cosim (
    input  wire [6:0] inputs,
    output wire [7:0] outputs
);

    gain_register register (
        .clk   (inputs[6]),
        .rst_n (inputs[5]),
        .code  (inputs[4:0]),
        .tap   (outputs[7:4]),
        .fine1 (outputs[3:1]),
        .fine2 (outputs[0])
    );

endmodule
