// plumsa MASH 1-1 modulator
`timescale 1ns / 1ps
`default_nettype none

module mash (
    input  wire        clk,        // FB through the clock gate
    input  wire        rst_n,
    input  wire        run,        // synchronous to clk; 0 holds p = nint
    input  wire [3:0]  nint,       // held while the clock is gated off
    input  wire [15:0] frac,
    output wire [3:0]  p,
    output wire        active
);
    logic [15:0] acc1, acc2;
    logic        carry2_delayed;
    logic [3:0]  p_q;
    logic        run_q;

    // two accumulators in cascade; y = c1 + (1 - z^-1) c2 in -1..+2
    wire  [16:0] sum1 = {1'b0, acc1} + {1'b0, frac};
    wire  [16:0] sum2 = {1'b0, acc2} + {1'b0, sum1[15:0]};

    // nint + y, offset by one so that it never goes below zero
    wire  [4:0]  p_plus_one = {1'b0, nint} + 5'd1 + {4'd0, sum1[16]} + {4'd0, sum2[16]}
                              - {4'd0, carry2_delayed};
    wire  [4:0]  p_next = p_plus_one - 5'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1           <= '0;
            acc2           <= '0;
            carry2_delayed <= 1'b0;
            p_q            <= 4'd0;
            run_q          <= 1'b0;
        end else if (!run) begin
            acc1           <= '0;
            acc2           <= '0;
            carry2_delayed <= 1'b0;
            p_q            <= 4'd0;
            run_q          <= 1'b0;
        end else begin
            acc1           <= sum1[15:0];
            acc2           <= sum2[15:0];
            carry2_delayed <= sum2[16];
            p_q            <= p_next[3:0];
            run_q          <= 1'b1;
        end
    end

    assign p      = run_q ? p_q : nint;
    assign active = run_q;

    wire unused = p_next[4];
endmodule

`default_nettype wire
