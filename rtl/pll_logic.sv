// plumsa PLL logic
`timescale 1ns / 1ps
`default_nettype none

module pll_logic #(
    parameter int NINT       = 10,
    parameter int FRAC       = 0,
    parameter int FORCE_BAND = 0,
    parameter int BAND       = 16,
    parameter int ICP_AUTO   = 1,
    parameter int ICP        = 7,
    parameter int BIAS_WAIT  = 64
) (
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
    input  wire        presetn,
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
    // reset synchronisers, one a domain
    wire rst_ref_n, rst_fb_n, rst_pclk_n;

    sync2 reset_ref  (.clk(ref_clk), .rst_n(rst_n),           .d(1'b1), .q(rst_ref_n));
    sync2 reset_fb   (.clk(fb),      .rst_n(rst_n),           .d(1'b1), .q(rst_fb_n));
    sync2 reset_pclk (.clk(pclk),    .rst_n(rst_n & presetn), .d(1'b1), .q(rst_pclk_n));

    // Count four REF edges into a reset, then reset the held controls whatever ACK says. The
    // mux's POR has taken ACK low within about 6 ns by then, and an unknown or stuck ACK at
    // power-up must not leave the controls undefined. The chain is held cleared out of reset
    // and shifts in ones, so its asynchronous release needs no recovery timing.
    logic [3:0] reset_age;

    always_ff @(posedge ref_clk or posedge rst_n) begin
        if (rst_n) reset_age <= '0;
        else       reset_age <= {reset_age[2:0], 1'b1};
    end

    wire ctrl_rst_n = rst_n | (ack & ~reset_age[3]);

    // observations into REF; UP and DN are taken at REF's falling edge
    logic updn_fall, updn_s;
    wire  vhi_s, vlo_s, ack_s, rlost_s, lost_s;

    always_ff @(negedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) updn_fall <= 1'b0;
        else            updn_fall <= up | dn;
    end

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) updn_s <= 1'b0;
        else            updn_s <= updn_fall;
    end

    wire lost;

    sync2 sync_vhi   (.clk(ref_clk), .rst_n(rst_ref_n), .d(vhi),   .q(vhi_s));
    sync2 sync_vlo   (.clk(ref_clk), .rst_n(rst_ref_n), .d(vlo),   .q(vlo_s));
    sync2 sync_ack   (.clk(ref_clk), .rst_n(rst_ref_n), .d(ack),   .q(ack_s));
    sync2 sync_rlost (.clk(ref_clk), .rst_n(rst_ref_n), .d(rlost), .q(rlost_s));
    sync2 sync_lost  (.clk(ref_clk), .rst_n(rst_ref_n), .d(lost),  .q(lost_s));

    // FB count into REF, Gray coded
    wire [9:0] count_gray, count_gray_s;
    wire  [9:0] count;

    fb_counter counter (.fb(fb), .rst_n(rst_fb_n), .count_gray(count_gray));

    for (genvar i = 0; i < 10; i++) begin : g_count_sync
        sync2 sync_bit (.clk(ref_clk), .rst_n(rst_ref_n), .d(count_gray[i]), .q(count_gray_s[i]));
    end

    assign count[9] = count_gray_s[9];
    for (genvar i = 0; i < 9; i++) begin : g_count_decode
        assign count[i] = count[i + 1] ^ count_gray_s[i];
    end

    // register block
    wire        cfg_enable, cfg_bypass, cfg_force_band, cfg_icp_auto, cfg_restart;
    wire [7:0]  cfg_bias_wait;
    wire [3:0]  cfg_nint, cfg_icp;
    wire [15:0] cfg_frac;
    wire [4:0]  cfg_band;
    wire        search_done, event_loss, event_drift, event_error;
    wire [3:0]  state_code;

    // sequencer
    wire [4:0]  band_seq;
    wire [1:0]  pre_seq;
    wire        frz_seq, mash_on, armed, sel_seq, lost_clear, lock_seq;
    wire [3:0]  nint, icp_seq;
    wire [15:0] frac;

    sequencer #(.NINT(NINT), .FRAC(FRAC), .BAND(BAND), .ICP(ICP)) seq (
        .clk            (ref_clk),
        .rst_n          (rst_ref_n),
        .ctrl_rst_n     (ctrl_rst_n),
        .updn           (updn_s),
        .drift_in       (vhi_s | vlo_s),
        .ack            (ack_s),
        .rlost          (rlost_s),
        .lost           (lost_s),
        .count          (count),
        .cfg_enable     (cfg_enable),
        .cfg_bypass     (cfg_bypass),
        .cfg_force_band (cfg_force_band),
        .cfg_icp_auto   (cfg_icp_auto),
        .cfg_restart    (cfg_restart),
        .cfg_bias_wait  (cfg_bias_wait),
        .cfg_nint       (cfg_nint),
        .cfg_frac       (cfg_frac),
        .cfg_icp        (cfg_icp),
        .cfg_band       (cfg_band),
        .band           (band_seq),
        .icp            (icp_seq),
        .frz            (frz_seq),
        .pre            (pre_seq),
        .mash_on        (mash_on),
        .armed          (armed),
        .sel            (sel_seq),
        .rstckv         (rstckv),
        .lost_clear     (lost_clear),
        .nint           (nint),
        .frac           (frac),
        .lock           (lock_seq),
        .search_done    (search_done),
        .state_code     (state_code),
        .event_loss     (event_loss),
        .event_drift    (event_drift),
        .event_error    (event_error)
    );

    apb_regs #(
        .NINT(NINT), .FRAC(FRAC), .FORCE_BAND(FORCE_BAND), .BAND(BAND), .ICP_AUTO(ICP_AUTO),
        .ICP(ICP), .BIAS_WAIT(BIAS_WAIT)
    ) regs (
        .pclk           (pclk),
        .prst_n         (rst_pclk_n),
        .psel           (psel),
        .penable        (penable),
        .pwrite         (pwrite),
        .paddr          (paddr),
        .pwdata         (pwdata),
        .prdata         (prdata),
        .pready         (pready),
        .pslverr        (pslverr),
        .irq            (irq),
        .ref_clk        (ref_clk),
        .rst_ref_n      (rst_ref_n),
        .cfg_enable     (cfg_enable),
        .cfg_bypass     (cfg_bypass),
        .cfg_force_band (cfg_force_band),
        .cfg_icp_auto   (cfg_icp_auto),
        .cfg_restart    (cfg_restart),
        .cfg_bias_wait  (cfg_bias_wait),
        .cfg_nint       (cfg_nint),
        .cfg_frac       (cfg_frac),
        .cfg_icp        (cfg_icp),
        .cfg_band       (cfg_band),
        .st_lock        (lock_seq),
        .st_search_done (search_done),
        .st_state       (state_code),
        .st_band        (band_seq),
        .st_icp         (icp_seq),
        .ev_loss        (event_loss),
        .ev_drift       (event_drift),
        .ev_error       (event_error),
        .lost           (lost)
    );

    // lost reference (R1, R3) and parking (R4)
    wire armed_fb, lost_fb, parked;

    sync2 sync_armed (.clk(fb), .rst_n(rst_fb_n), .d(armed), .q(armed_fb));

    lost_ref lost_detector (
        .ref_clk (ref_clk),
        .fb      (fb),
        .rst_n    (rst_n),
        .rst_fb_n (rst_fb_n),
        .armed   (armed_fb),
        .rlost   (rlost),
        .clear   (lost_clear),
        .lost    (lost),
        .lost_fb (lost_fb),
        .parked  (parked)
    );

    // MASH, clocked only while the loop is closed
    wire run_fb, mash_clk, mash_active;
    wire mash_run = run_fb & ~lost_fb;

    sync2 sync_run (.clk(fb), .rst_n(rst_fb_n), .d(mash_on), .q(run_fb));

    clock_gate mash_gate (.clk(fb), .enable(mash_run | mash_active), .gclk(mash_clk));

    mash modulator (
        .clk    (mash_clk),
        .rst_n  (rst_fb_n),
        .run    (mash_run),
        .nint   (nint),
        .frac   (frac),
        .p      (p),
        .active (mash_active)
    );

    // controls, with the lost-reference override over the REF-domain registers
    wire parked_dead = parked & rlost;

    assign band   = lost ? 5'd0 : band_seq;
    assign pre    = lost ? 2'b01 : pre_seq;
    assign frz    = frz_seq | lost;
    assign icp    = icp_seq;
    assign sel    = sel_seq | parked_dead;
    assign rstref = parked_dead;
    assign por    = ~rst_n;

    // The lock flag is a REF register, so it would hold with REF stopped: the flag clears it.
    assign lock   = lock_seq & ~lost;
endmodule

`default_nettype wire
