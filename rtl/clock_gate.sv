// plumsa clock gate
`timescale 1ns / 1ps
`default_nettype none

module clock_gate (
    input  wire clk,
    input  wire enable,
    output wire gclk
);
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gclk)
    );
`else
    // latch open while the clock is low, as in the kit's cell
    logic enable_latched;

    always_latch begin
        if (!clk) enable_latched = enable;
    end

    assign gclk = clk & enable_latched;
`endif
endmodule

`default_nettype wire
