// plumsa PLL: MASH 1-1 (second-order) fractional modulator for the divider's modulus.
//
// Clocked by FB (the divider output), one update per divider cycle. Two 16-bit accumulators
// in cascade; the second adds the first's residue of the same cycle, so the quantisation
// error of stage 1 cancels and only the second-order shaped error remains:
//   y = c1 + (1 - z^-1) c2 = F/2^16 - (1 - z^-1)^2 e2/2^16,   y in -1..+2
//   p = Nint + y,   Nint 6..10  ->  p 5..12 (the divider's modulus, binary)
// The divider latches p at its own cycle boundary (DR2), so p may change any time in the
// FB period that follows the FB edge that computed it.
//
// run = 0 holds the modulator: accumulators cleared and p = Nint (through the output mux,
// so no asynchronous load of a non-constant value). run must come already synchronised to
// FB; nint and frac are quasi-static register values (written only while run = 0).
`timescale 1ns / 1ps
`default_nettype none

module mash (
    input  wire        fb,      // divider output: the modulator's clock
    input  wire        rst_n,   // FB-domain reset, asynchronous assert, synchronised release
    input  wire        run,     // 1 = modulate, 0 = hold (p = nint); synchronous to fb
    input  wire [3:0]  nint,    // integer part of N, 6..10
    input  wire [15:0] frac,    // fraction F of N, in 1/2^16
    output wire [3:0]  p        // modulus for the divider, 5..12
);
    logic [15:0] acc1, acc2;    // accumulator states (residues e1, e2)
    logic        c2_d;          // stage-2 carry, one cycle late, for (1 - z^-1) c2
    logic [3:0]  p_q;           // registered modulus while running
    logic        run_q;         // p_q is valid (first update after run rose)

    wire  [16:0] s1 = {1'b0, acc1} + {1'b0, frac};        // stage 1: e1[n-1] + F
    wire  [16:0] s2 = {1'b0, acc2} + {1'b0, s1[15:0]};    // stage 2: e2[n-1] + e1[n]
    // y + Nint in 5 bits, offset by +1 so that it never goes negative: nint + 1 + y >= 6
    wire  [4:0]  pn = {1'b0, nint} + 5'd1 + {4'd0, s1[16]} + {4'd0, s2[16]} - {4'd0, c2_d};
    wire  [4:0]  pm = pn - 5'd1;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            acc1  <= '0;
            acc2  <= '0;
            c2_d  <= 1'b0;
            p_q   <= 4'd0;
            run_q <= 1'b0;
        end else if (!run) begin
            acc1  <= '0;
            acc2  <= '0;
            c2_d  <= 1'b0;
            p_q   <= 4'd0;
            run_q <= 1'b0;
        end else begin
            acc1  <= s1[15:0];
            acc2  <= s2[15:0];
            c2_d  <= s2[16];
            p_q   <= pm[3:0];
            run_q <= 1'b1;
        end
    end

    // Held: p = Nint straight from the (static) register value.
    assign p = run_q ? p_q : nint;

    wire unused = pm[4];        // pm is 5..12: bit 4 is always 0
endmodule

`default_nettype wire
