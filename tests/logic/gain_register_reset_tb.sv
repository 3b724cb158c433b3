// Gain register reset test
`timescale 1ns/1ps

module gain_register_reset_tb;

    // 80 MHz clock
    localparam real PERIOD = 12.5;

    // Rising edges in reset before the count
    localparam int EDGES = 8;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [4:0] code;
    logic [3:0] tap;
    logic [2:0] fine1;
    logic       fine2;

    wire [7:0] outputs = {tap, fine1, fine2};

    gain_register dut (
        .clk   (clk),
        .rst_n (rst_n),
        .code  (code),
        .tap   (tap),
        .fine1 (fine1),
        .fine2 (fine2)
    );

    always #(PERIOD / 2) clk = ~clk;

    int unknown;

    initial begin
        // Hold reset from time zero with the code unknown
        rst_n = 1'b0;
        code = 5'bx;
        repeat (EDGES) @(posedge clk);
        #(PERIOD / 4);

        // Count the x and z outputs
        unknown = 0;
        for (int index = 0; index < 8; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                unknown++;
        $display("gain_register_reset_tb: tap %b, fine1 %b, fine2 %b at %0.3f ns, after %0d rising edges in reset with code %b",
                 tap, fine1, fine2, $realtime, EDGES, code);
        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
