// plumsa PLL: ngspice d_cosim wrapper of the logic, one input vector and one output vector.
//
// vlnggen (Verilator) reorders ports, and both shims (Icarus ivlng, Verilator) map at most
// 32 bits a port, so the wrapper has exactly one input and one output vector, each <= 32 bits.
// Both shims take a vector most significant bit first: position k of the d_cosim bracket list
// is din[W-1-k]. The concatenations below are written in the same order as the lists, so the
// deck's list reads left to right as the names here.
//
// Input vector din[7:0] (d_cosim list [REF FB RST_N UP DN VHI VLO ACK]):
//   din[7] ref      REF_IN                      din[3] dn   pfd DN   (spare: lost reference, lock)
//   din[6] fb       divider output FB           din[2] vhi  cp VHI   (spare: drift monitor)
//   din[5] rst_n    reset, active low           din[1] vlo  cp VLO   (spare: drift monitor)
//   din[4] up       pfd UP (spare: lock)        din[0] ack  mux ACK  (spare: DR5 handshake)
// Output vector dout[19:0] (d_cosim list [BAND4..BAND0 ICP3..ICP0 FRZ PRE1 PRE0 SEL RSTREF
// RSTCKV POR P3..P0]):
//   dout[19:15] band[4:0]   dout[14:11] icp[3:0]   dout[10] frz   dout[9:8] pre[1:0]
//   dout[7] sel   dout[6] rstref   dout[5] rstckv   dout[4] por   dout[3:0] p[3:0]
// por = ~rst_n: the mux's power-on/reset input (REF side on, CKV side cleared) while in reset.
//
// Straps (standing for the register block, next issue) are parameters set at build time
// (iverilog -P pll_cosim.NINT=9 ...; verilator -GNINT=9).
`timescale 1ns / 1ps
`default_nettype none

module pll_cosim #(
    parameter int BAND       = 16,
    parameter int NINT       = 10,
    parameter int FRAC       = 0,
    parameter int ICP        = 9,
    parameter int WAIT_CYC   = 8,
    parameter int SETTLE_CYC = 200
) (
    input  wire [7:0]  din,
    output wire [19:0] dout
);
    wire ref_clk, fb, rst_n, up, dn, vhi, vlo, ack;
    assign {ref_clk, fb, rst_n, up, dn, vhi, vlo, ack} = din;

    wire [4:0] band;
    wire [3:0] icp, p;
    wire [1:0] pre;
    wire       frz, sel, rstref, rstckv;

    pll_logic #(.WAIT_CYC(WAIT_CYC), .SETTLE_CYC(SETTLE_CYC)) u_logic (
        .ref_clk    (ref_clk),
        .fb         (fb),
        .rst_n      (rst_n),
        .force_band (5'(BAND)),
        .nint       (4'(NINT)),
        .frac       (16'(FRAC)),
        .icp_code   (4'(ICP)),
        .band       (band),
        .icp        (icp),
        .frz        (frz),
        .pre        (pre),
        .sel        (sel),
        .rstref     (rstref),
        .rstckv     (rstckv),
        .p          (p)
    );

    assign dout = {band, icp, frz, pre, sel, rstref, rstckv, ~rst_n, p};

    wire unused = &{1'b0, up, dn, vhi, vlo, ack};   // observation inputs, used next issue
endmodule

`default_nettype wire
