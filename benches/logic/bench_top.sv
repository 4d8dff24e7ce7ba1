// plumsa logic bench top
`timescale 1ns / 1ps
`default_nettype none

// pll_logic with its reset values, its ports under the names that the C++ harness drives
module bench_top (
    input  wire        ref_clk,
    input  wire        fb,
    input  wire        rst_n,
    input  wire        up,
    input  wire        dn,
    input  wire        vhi,
    input  wire        vlo,
    input  wire        ack,
    input  wire        rlost,
    input  wire        pclk,
    input  wire        psel,
    input  wire        penable,
    input  wire        pwrite,
    input  wire [7:0]  paddr,
    input  wire [31:0] pwdata,
    output wire [31:0] prdata,
    output wire        pready,
    output wire        pslverr,
    output wire [4:0]  band,
    output wire [3:0]  icp,
    output wire        frz,
    output wire [1:0]  pre,
    output wire        sel,
    output wire        rstref,
    output wire        rstckv,
    output wire        por,
    output wire [3:0]  p,
    output wire        lock,
    output wire        irq
);
    pll_logic u_logic (
        .ref_clk (ref_clk),
        .fb      (fb),
        .rst_n   (rst_n),
        .up      (up),
        .dn      (dn),
        .vhi     (vhi),
        .vlo     (vlo),
        .ack     (ack),
        .rlost   (rlost),
        .pclk    (pclk),
        .presetn (rst_n),
        .psel    (psel),
        .penable (penable),
        .pwrite  (pwrite),
        .paddr   (paddr),
        .pwdata  (pwdata),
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
endmodule

`default_nettype wire
