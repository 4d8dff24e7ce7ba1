// plumsa two-flop synchroniser
`timescale 1ns / 1ps
`default_nettype none

module sync2 #(
    parameter bit RESET_VALUE = 1'b0
) (
    input  wire clk,
    input  wire rst_n,
    input  wire d,
    output wire q
);
    logic [1:0] stage;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) stage <= {2{RESET_VALUE}};
        else        stage <= {stage[0], d};
    end

    assign q = stage[1];
endmodule

`default_nettype wire
