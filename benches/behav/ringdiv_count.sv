// plumsa PLL, bench only: cycle boundaries of the behavioural ring and divider
// (benches/behav/ringdiv_behav.spice), run through ngspice d_cosim built with Verilator.
//
// The ring's phase is analog; this module keeps the divider's cycle boundaries as whole CKV
// cycles in two registers, a and b, used in turn. At each FB rising edge (the boundary that the
// selected register held) the modulus is latched from P and the other register takes that
// boundary plus the modulus, then t selects it. One input and one output vector (d_cosim):
//   din[4:0]  = {fb, p3, p2, p1, p0}       (list [FB P3 P2 P1 P0])
//   dout[30:0] = {t, a[14:0], b[14:0]}     (list [T A14 .. A0 B14 .. B0])
// A modulus below 2 is divided as 2, so the bench sees what the logic sent.
`timescale 1ns / 1ps
`default_nettype none

module ringdiv_count (
    input  wire [4:0]  din,
    output logic [30:0] dout
);
    localparam logic [14:0] FIRST = 15'd9;   // boundary of the first cycle

    wire       fb = din[4];
    wire [3:0] p  = din[3:0];
    logic        t;
    logic [14:0] a, b;
    wire  [14:0] m = (p < 4'd2) ? 15'd2 : {11'd0, p};

    initial begin
        t = 1'b0;
        a = FIRST;
        b = 15'd0;
    end

    always_ff @(posedge fb) begin
        if (!t)
            b <= a + m;
        else
            a <= b + m;
        t <= ~t;
    end

    assign dout = {t, a, b};
endmodule

`default_nettype wire
