// plumsa PLL: first-cut logic, enough sequencing to close the loop from a preset.
//
// The full sequencer (band search, gain count, lock and loss-of-lock detectors, lost
// reference, APB3 registers) comes next; here the register values stand as strap inputs
// (force_band, nint, frac, icp), quasi-static, changed only while rst_n is low.
//
// Sequence (REF domain):
//   reset       sel = 0 (REF), band = forced, pre = 01 (VCTRL tied to mid-supply), frz = 1,
//               MASH held (p = nint)
//   rst_n rises -> WAIT_CYC REF cycles (rst_n synchronised to REF first)
//   close       pre = 00, frz = 0: the loop closes from mid-supply; the MASH starts
//   +SETTLE_CYC REF cycles (long enough for the loop to settle: 200 = 2 us at 100 MHz)
//   run         sel = 1: CLK_OUT is handed to the PLL (the mux's own flops make it glitch-free)
//
// Clock domains: REF (sequencer) and FB (MASH). Each domain has its own reset synchroniser
// (asynchronous assert, two-flop release); run crosses REF -> FB through a two-flop
// synchroniser. rstref and rstckv stay 0 until the lost-reference detector exists.
`timescale 1ns / 1ps
`default_nettype none

module pll_logic #(
    parameter int WAIT_CYC   = 8,     // REF cycles from reset release to closing the loop
    parameter int SETTLE_CYC = 200    // REF cycles from closing the loop to the handover
) (
    input  wire        ref_clk,       // REF_IN, 100 MHz
    input  wire        fb,            // divider output
    input  wire        rst_n,         // asynchronous reset, active low
    // straps standing for register values
    input  wire [4:0]  force_band,
    input  wire [3:0]  nint,
    input  wire [15:0] frac,
    input  wire [3:0]  icp_code,
    // controls to the analog blocks
    output wire [4:0]  band,
    output wire [3:0]  icp,
    output logic       frz,
    output logic [1:0] pre,           // pre[0] = preset on, pre[1] = the +0.4 V preset
    output logic       sel,
    output wire        rstref,
    output wire        rstckv,
    output wire [3:0]  p
);
    // ---- REF domain -------------------------------------------------------------------
    logic [1:0] rst_ref_s;            // reset synchroniser
    wire        rst_ref_n = rst_ref_s[1];

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) rst_ref_s <= 2'b00;
        else        rst_ref_s <= {rst_ref_s[0], 1'b1};
    end

    typedef enum logic [1:0] {S_WAIT, S_CLOSED, S_RUN} state_t;
    state_t      state;
    logic [15:0] cnt;
    logic        run;                 // MASH enable, REF domain

    localparam logic [15:0] WAIT_LAST   = 16'(WAIT_CYC - 1);
    localparam logic [15:0] SETTLE_LAST = 16'(SETTLE_CYC - 1);

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            state <= S_WAIT;
            cnt   <= '0;
            pre   <= 2'b01;
            frz   <= 1'b1;
            run   <= 1'b0;
            sel   <= 1'b0;
        end else begin
            case (state)
                S_WAIT: begin
                    if (cnt == WAIT_LAST) begin
                        state <= S_CLOSED;
                        cnt   <= '0;
                        pre   <= 2'b00;
                        frz   <= 1'b0;
                        run   <= 1'b1;
                    end else begin
                        cnt <= cnt + 16'd1;
                    end
                end
                S_CLOSED: begin
                    if (cnt == SETTLE_LAST) begin
                        state <= S_RUN;
                        cnt   <= '0;
                        sel   <= 1'b1;
                    end else begin
                        cnt <= cnt + 16'd1;
                    end
                end
                default: ;                // S_RUN: hold
            endcase
        end
    end

    // ---- FB domain --------------------------------------------------------------------
    logic [1:0] rst_fb_s;             // reset synchroniser
    wire        rst_fb_n = rst_fb_s[1];
    logic [1:0] run_s;                // run, REF -> FB

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) rst_fb_s <= 2'b00;
        else        rst_fb_s <= {rst_fb_s[0], 1'b1};
    end

    always_ff @(posedge fb or negedge rst_fb_n) begin
        if (!rst_fb_n) run_s <= 2'b00;
        else           run_s <= {run_s[0], run};
    end

    mash u_mash (
        .fb    (fb),
        .rst_n (rst_fb_n),
        .run   (run_s[1]),
        .nint  (nint),
        .frac  (frac),
        .p     (p)
    );

    // ---- straight from the registers --------------------------------------------------
    assign band   = force_band;
    assign icp    = icp_code;
    assign rstref = 1'b0;
    assign rstckv = 1'b0;
endmodule

`default_nettype wire
