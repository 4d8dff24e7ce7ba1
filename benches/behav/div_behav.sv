// plumsa PLL, bench only: behavioural multi-modulus divider run through ngspice d_cosim
// (stand-in for blocks/div.spice in benches/behav/div_behav.spice; it stands in for no row).
//
// FB = CKV / M. M is taken from P at the cycle boundary (the CKV rising edge that starts an
// output cycle), so a change of P never lands mid-cycle. FB rises on that edge and stays
// high for floor(M/2) >= 2 CKV periods. One input and one output vector (d_cosim):
//   din[4:0] = {ckv, p3, p2, p1, p0}  (list [CKV P3 P2 P1 P0]),  dout[0] = fb  (list [FB]).
// A modulus outside 5..12 is divided as read (2..15), so the bench sees what the logic sent.
`timescale 1ns / 1ps
`default_nettype none

module div_behav (
    input  wire [4:0] din,
    output logic      dout
);
    wire       ckv = din[4];
    wire [3:0] p   = din[3:0];
    logic [3:0] m;      // modulus of the current cycle
    logic [3:0] k;      // CKV edges since the boundary, 0..m-1

    initial begin
        m    = 4'd8;
        k    = 4'd0;
        dout = 1'b0;
    end

    always_ff @(posedge ckv) begin
        if (k >= m - 4'd1) begin        // boundary: latch P, start a new cycle, FB rises
            k    <= 4'd0;
            m    <= (p < 4'd2) ? 4'd2 : p;
            dout <= 1'b1;
        end else begin
            k    <= k + 4'd1;
            dout <= (k + 4'd1) < (m >> 1);
        end
    end
endmodule

`default_nettype wire
