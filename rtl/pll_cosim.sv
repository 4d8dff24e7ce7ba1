// plumsa logic co-simulation wrapper
`timescale 1ns / 1ps
`default_nettype none

// d_cosim maps one vector a port, most significant bit first in the deck's bracket list, and
// vlnggen reorders ports, so the logic is seen through exactly one input and one output vector.
//   din  = [REF FB RST_N UP DN VHI VLO ACK RLOST]
//   dout = [BAND4..BAND0 ICP3..ICP0 FRZ PRE1 PRE0 SEL RSTREF RSTCKV POR P3..P0 LOCK IRQ]
// The APB3 bus is idle, with PCLK taken from REF; the parameters are the registers' reset values.
module pll_cosim #(
    parameter int NINT       = 10,
    parameter int FRAC       = 0,
    parameter int FORCE_BAND = 0,
    parameter int BAND       = 16,
    parameter int ICP_AUTO   = 1,
    parameter int ICP        = 7,
    parameter int BIAS_WAIT  = 64
) (
    input  wire [8:0]  din,
    output wire [21:0] dout
);
    wire ref_clk, fb, rst_n, up, dn, vhi, vlo, ack, rlost;
    assign {ref_clk, fb, rst_n, up, dn, vhi, vlo, ack, rlost} = din;

    wire [4:0]  band;
    wire [3:0]  icp, p;
    wire [1:0]  pre;
    wire        frz, sel, rstref, rstckv, por, lock, irq;
    wire [31:0] prdata;
    wire        pready, pslverr;

    pll_logic #(
        .NINT(NINT), .FRAC(FRAC), .FORCE_BAND(FORCE_BAND), .BAND(BAND), .ICP_AUTO(ICP_AUTO),
        .ICP(ICP), .BIAS_WAIT(BIAS_WAIT)
    ) logic_top (
        .ref_clk (ref_clk),
        .fb      (fb),
        .rst_n   (rst_n),
        .up      (up),
        .dn      (dn),
        .vhi     (vhi),
        .vlo     (vlo),
        .ack     (ack),
        .rlost   (rlost),
        .pclk    (ref_clk),
        .presetn (rst_n),
        .psel    (1'b0),
        .penable (1'b0),
        .pwrite  (1'b0),
        .paddr   (8'd0),
        .pwdata  (32'd0),
        .prdata  (prdata),
        .pready  (pready),
        .pslverr (pslverr),
        .band    (band),
        .icp     (icp),
        .frz     (frz),
        .pre     (pre),
        .sel     (sel),
        .rstref  (rstref),
        .rstckv  (rstckv),
        .por     (por),
        .p       (p),
        .lock    (lock),
        .irq     (irq)
    );

    assign dout = {band, icp, frz, pre, sel, rstref, rstckv, por, p, lock, irq};

    wire unused = &{1'b0, prdata, pready, pslverr};
endmodule

`default_nettype wire
