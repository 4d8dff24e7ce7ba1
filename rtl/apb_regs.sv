// plumsa APB3 registers
`timescale 1ns / 1ps
`default_nettype none

module apb_regs #(
    parameter int NINT       = 10,
    parameter int FRAC       = 0,
    parameter int FORCE_BAND = 0,
    parameter int BAND       = 16,
    parameter int ICP_AUTO   = 1,
    parameter int ICP        = 7,
    parameter int BIAS_WAIT  = 64
) (
    // APB3, PCLK domain
    input  wire        pclk,
    input  wire        prst_n,          // synchronised to PCLK
    input  wire        psel,
    input  wire        penable,
    input  wire        pwrite,
    input  wire [7:0]  paddr,
    input  wire [31:0] pwdata,
    output logic [31:0] prdata,
    output wire        pready,
    output wire        pslverr,
    output wire        irq,

    // REF domain
    input  wire        ref_clk,
    input  wire        rst_ref_n,
    output logic       cfg_enable,
    output logic       cfg_bypass,
    output logic       cfg_force_band,
    output logic       cfg_icp_auto,
    output logic       cfg_restart,
    output logic [7:0] cfg_bias_wait,
    output logic [3:0] cfg_nint,
    output logic [15:0] cfg_frac,
    output logic [3:0] cfg_icp,
    output logic [4:0] cfg_band,
    input  wire        st_lock,
    input  wire        st_search_done,
    input  wire [3:0]  st_state,
    input  wire [4:0]  st_band,
    input  wire [3:0]  st_icp,
    input  wire        ev_loss,          // toggles
    input  wire        ev_drift,
    input  wire        ev_error,

    // asynchronous
    input  wire        lost
);
    localparam logic [7:0] A_CTRL   = 8'h00;
    localparam logic [7:0] A_NDIV   = 8'h04;
    localparam logic [7:0] A_ICP    = 8'h08;
    localparam logic [7:0] A_BAND   = 8'h0c;
    localparam logic [7:0] A_STATUS = 8'h10;
    localparam int         CFG_W    = 42;

    // registers
    logic        enable, force_band, bypass, icp_auto, restart_toggle;
    logic [3:0]  irq_enable;            // loss of lock, lost reference, drift, error
    logic [7:0]  bias_wait;
    logic [3:0]  nint, icp_code;
    logic [15:0] frac;
    logic [4:0]  band_code;
    logic        sticky_loss, sticky_lost, sticky_drift, sticky_error;

    wire write = psel && penable && pwrite;

    // refuse N outside 6.0 .. 10.0
    wire [3:0]  new_nint = pwdata[19:16];
    wire        ndiv_ok = (new_nint >= 4'd6 && new_nint <= 4'd9)
                       || (new_nint == 4'd10 && pwdata[15:0] == 16'd0);
    wire        ndiv_refused = write && paddr == A_NDIV && !ndiv_ok;

    assign pready  = 1'b1;
    assign pslverr = ndiv_refused && prst_n;

    // events from REF and the lost flag, each through two flops
    wire loss_s, drift_s, error_s, lost_s;
    logic loss_d, drift_d, error_d, lost_d;

    sync2 sync_loss  (.clk(pclk), .rst_n(prst_n), .d(ev_loss),  .q(loss_s));
    sync2 sync_drift (.clk(pclk), .rst_n(prst_n), .d(ev_drift), .q(drift_s));
    sync2 sync_error (.clk(pclk), .rst_n(prst_n), .d(ev_error), .q(error_s));
    sync2 sync_lost  (.clk(pclk), .rst_n(prst_n), .d(lost),     .q(lost_s));

    // status word from REF through a handshake
    localparam int ST_W = 15;
    logic            st_req, st_ack;
    logic [ST_W-1:0] st_tx, st_rx;
    wire             st_req_s, st_ack_s;

    sync2 sync_st_req (.clk(pclk),    .rst_n(prst_n),    .d(st_req), .q(st_req_s));
    sync2 sync_st_ack (.clk(ref_clk), .rst_n(rst_ref_n), .d(st_ack), .q(st_ack_s));

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            st_req <= 1'b0;
            st_tx  <= '0;
        end else if (st_req == st_ack_s) begin
            st_tx  <= {st_lock, st_search_done, st_state, st_band, st_icp};
            st_req <= ~st_req;
        end
    end

    always_ff @(posedge pclk or negedge prst_n) begin
        if (!prst_n) begin
            st_ack <= 1'b0;
            st_rx  <= '0;
        end else if (st_req_s != st_ack) begin
            st_rx  <= st_tx;
            st_ack <= ~st_ack;
        end
    end

    wire       rx_lock        = st_rx[14];
    wire       rx_search_done = st_rx[13];
    wire [3:0] rx_state       = st_rx[12:9];
    wire [4:0] rx_band        = st_rx[8:4];
    wire [3:0] rx_icp         = st_rx[3:0];

    // register writes
    always_ff @(posedge pclk or negedge prst_n) begin
        if (!prst_n) begin
            enable         <= 1'b1;
            force_band     <= FORCE_BAND != 0;
            bypass         <= 1'b0;
            irq_enable     <= 4'b1111;
            bias_wait      <= 8'(BIAS_WAIT);
            restart_toggle <= 1'b0;
            nint           <= 4'(NINT);
            frac           <= 16'(FRAC);
            icp_auto       <= ICP_AUTO != 0;
            icp_code       <= 4'(ICP);
            band_code      <= 5'(BAND);
            sticky_loss    <= 1'b0;
            sticky_lost    <= 1'b0;
            sticky_drift   <= 1'b0;
            sticky_error   <= 1'b0;
            loss_d         <= 1'b0;
            drift_d        <= 1'b0;
            error_d        <= 1'b0;
            lost_d         <= 1'b0;
        end else begin
            loss_d  <= loss_s;
            drift_d <= drift_s;
            error_d <= error_s;
            lost_d  <= lost_s;

            if (write && paddr == A_CTRL) begin
                enable     <= pwdata[0];
                force_band <= pwdata[2];
                bypass     <= pwdata[3];
                irq_enable <= pwdata[7:4];
                bias_wait  <= pwdata[15:8];
                if (pwdata[1]) restart_toggle <= ~restart_toggle;
            end
            if (write && paddr == A_NDIV && ndiv_ok) begin
                nint <= new_nint;
                frac <= pwdata[15:0];
            end
            if (write && paddr == A_ICP) begin
                icp_code <= pwdata[3:0];
                icp_auto <= pwdata[4];
            end
            if (write && paddr == A_BAND) band_code <= pwdata[4:0];

            // sticky bits: an event sets, a written 1 clears
            if (loss_s != loss_d)                         sticky_loss <= 1'b1;
            else if (write && paddr == A_STATUS && pwdata[1]) sticky_loss <= 1'b0;
            if (lost_s && !lost_d)                        sticky_lost <= 1'b1;
            else if (write && paddr == A_STATUS && pwdata[2]) sticky_lost <= 1'b0;
            if (drift_s != drift_d)                       sticky_drift <= 1'b1;
            else if (write && paddr == A_STATUS && pwdata[3]) sticky_drift <= 1'b0;
            if ((error_s != error_d) || ndiv_refused)     sticky_error <= 1'b1;
            else if (write && paddr == A_STATUS && pwdata[5]) sticky_error <= 1'b0;
        end
    end

    // configuration to REF: a held transfer register, sent again after every write
    logic             cfg_req, cfg_ack, dirty;
    logic [CFG_W-1:0] cfg_tx;
    wire              cfg_req_s, cfg_ack_s;
    wire  [CFG_W-1:0] cfg_now = {enable, bypass, force_band, icp_auto, restart_toggle, bias_wait,
                                 nint, frac, icp_code, band_code};

    sync2 sync_cfg_req (.clk(ref_clk), .rst_n(rst_ref_n), .d(cfg_req), .q(cfg_req_s));
    sync2 sync_cfg_ack (.clk(pclk),    .rst_n(prst_n),    .d(cfg_ack), .q(cfg_ack_s));

    always_ff @(posedge pclk or negedge prst_n) begin
        if (!prst_n) begin
            cfg_req <= 1'b0;
            cfg_tx  <= '0;
            dirty   <= 1'b0;
        end else begin
            if (cfg_req == cfg_ack_s && dirty) begin
                cfg_tx  <= cfg_now;
                cfg_req <= ~cfg_req;
            end
            dirty <= (dirty && cfg_req != cfg_ack_s) || (write && paddr == A_CTRL)
                  || (write && paddr == A_NDIV && ndiv_ok) || (write && paddr == A_ICP)
                  || (write && paddr == A_BAND);
        end
    end

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            cfg_ack        <= 1'b0;
            cfg_enable     <= 1'b1;
            cfg_bypass     <= 1'b0;
            cfg_force_band <= FORCE_BAND != 0;
            cfg_icp_auto   <= ICP_AUTO != 0;
            cfg_restart    <= 1'b0;
            cfg_bias_wait  <= 8'(BIAS_WAIT);
            cfg_nint       <= 4'(NINT);
            cfg_frac       <= 16'(FRAC);
            cfg_icp        <= 4'(ICP);
            cfg_band       <= 5'(BAND);
        end else if (cfg_req_s != cfg_ack) begin
            {cfg_enable, cfg_bypass, cfg_force_band, cfg_icp_auto, cfg_restart, cfg_bias_wait,
             cfg_nint, cfg_frac, cfg_icp, cfg_band} <= cfg_tx;
            cfg_ack <= ~cfg_ack;
        end
    end

    // read data
    always_comb begin
        prdata = '0;
        case (paddr)
            A_CTRL:   prdata = {16'd0, bias_wait, irq_enable, bypass, force_band, 1'b0, enable};
            A_NDIV:   prdata = {12'd0, nint, frac};
            A_ICP:    prdata = {20'd0, rx_icp, 3'd0, icp_auto, icp_code};
            A_BAND:   prdata = {19'd0, rx_band, 3'd0, band_code};
            A_STATUS: prdata = {20'd0, rx_state, 1'b0, lost_s, sticky_error, rx_search_done,
                                sticky_drift, sticky_lost, sticky_loss, rx_lock & ~lost_s};
            default:  prdata = '0;
        endcase
    end

    // The lost flag reaches the pin directly, since PCLK may come from the lost reference.
    logic irq_q;

    always_ff @(posedge pclk or negedge prst_n) begin
        if (!prst_n) irq_q <= 1'b0;
        else         irq_q <= |({sticky_error, sticky_drift, sticky_lost, sticky_loss} & irq_enable);
    end

    assign irq = irq_q || (lost && irq_enable[1]);

    wire unused = &{1'b0, pwdata[31:20]};
endmodule

`default_nettype wire
