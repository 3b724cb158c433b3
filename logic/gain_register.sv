// Gain-update register
`timescale 1ns/1ps

module gain_register (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] code,
    output logic [3:0] tap,
    output logic [2:0] fine1,
    output logic       fine2
);

    logic [1:0] reset_stages;
    logic       reset_released;
    logic [1:0] coarse;
    logic [1:0] level;
    logic [3:0] tap_next;
    logic [2:0] fine1_next;

    // Synchronise the reset release to clk
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_stages <= 2'b00;
        else
            reset_stages <= {reset_stages[0], 1'b1};
    end

    assign reset_released = reset_stages[1];

    // Decode ahead of the register so that every output comes from a flip-flop
    assign coarse = code[4:3];
    assign level  = code[1:0];

    always_comb begin
        case (coarse)
            2'd0:    tap_next = 4'b1000;
            2'd1:    tap_next = 4'b0100;
            2'd2:    tap_next = 4'b0010;
            default: tap_next = 4'b0001;
        endcase

        case (level)
            2'd0:    fine1_next = 3'b000;
            2'd1:    fine1_next = 3'b001;
            2'd2:    fine1_next = 3'b011;
            default: fine1_next = 3'b111;
        endcase
    end

    // Register the decoded code, reset to code 0
    always_ff @(posedge clk or negedge reset_released) begin
        if (!reset_released) begin
            tap   <= 4'b1000;
            fine1 <= 3'b000;
            fine2 <= 1'b0;
        end else begin
            tap   <= tap_next;
            fine1 <= fine1_next;
            fine2 <= code[2];
        end
    end

endmodule
