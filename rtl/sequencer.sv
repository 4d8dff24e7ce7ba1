// plumsa sequencer
`timescale 1ns / 1ps
`default_nettype none

module sequencer #(
    parameter int NINT       = 10,
    parameter int FRAC       = 0,
    parameter int BAND       = 16,
    parameter int ICP        = 7
) (
    input  wire        clk,
    input  wire        rst_n,          // synchronised to REF
    input  wire        ctrl_rst_n,     // low in reset once ACK shows REF, or after four REF cycles

    // synchronised observations
    input  wire        updn,           // UP or DN high at REF's falling edge
    input  wire        drift_in,       // VHI or VLO
    input  wire        ack,
    input  wire        rlost,
    input  wire        lost,
    input  wire [9:0]  count,          // FB rising edges, binary

    // register shadow
    input  wire        cfg_enable,
    input  wire        cfg_bypass,
    input  wire        cfg_force_band,
    input  wire        cfg_icp_auto,
    input  wire        cfg_restart,    // toggles on each restart request
    input  wire [7:0]  cfg_bias_wait,
    input  wire [3:0]  cfg_nint,
    input  wire [15:0] cfg_frac,
    input  wire [3:0]  cfg_icp,
    input  wire [4:0]  cfg_band,

    // controls
    output wire [4:0]  band,
    output wire [3:0]  icp,
    output wire        frz,
    output wire [1:0]  pre,
    output wire        mash_on,
    output wire        armed,
    output logic       sel,
    output logic       rstckv,
    output logic       lost_clear,
    output logic [3:0] nint,
    output logic [15:0] frac,

    // status
    output logic       lock,
    output logic       search_done,
    output wire  [3:0] state_code,
    output logic       event_loss,     // toggles
    output logic       event_drift,
    output logic       event_error
);
    typedef enum logic [3:0] {
        START     = 4'd0,
        BIAS      = 4'd1,
        PRESET    = 4'd2,
        SEARCH    = 4'd3,
        NEIGHBOUR = 4'd4,
        MID       = 4'd5,
        GAIN      = 4'd6,
        RETMID    = 4'd7,
        CLOSED    = 4'd8,
        LOCKED    = 4'd9,
        LEAVE     = 4'd10,
        RETURN    = 4'd11,
        ERROR     = 4'd12,
        IDLE      = 4'd13,
        PAIR      = 4'd14
    } state_t;

    localparam logic [1:0] PRE_OFF  = 2'b00;
    localparam logic [1:0] PRE_MID  = 2'b01;
    localparam logic [1:0] PRE_HIGH = 2'b11;
    localparam logic [8:0] GUARD_LAST   = 9'd2;     // base taken 3 cycles after a band change
    localparam logic [8:0] PRESET_LAST  = 9'd15;    // 16 cycles of preset wait
    localparam logic [8:0] TIMEOUT_LAST = 9'd399;   // 4 us after closing
    localparam logic [6:0] DRIFT_LAST   = 7'd99;    // 1 us
    localparam logic [17:0] TWO_COUNTS  = 18'd512;  // 2.0 in 8 fraction bits
    localparam int          GAIN_K      = 102;      // fc about 1.9 MHz at R = 6 kOhm

    state_t state;

    // control registers and their hold copies (DR5)
    logic [4:0] band_r, band_hold;
    logic [3:0] icp_r, icp_hold;
    logic       frz_r, frz_hold;
    logic [1:0] pre_r, pre_hold;
    logic       mash_r, mash_hold;
    logic       armed_r, armed_hold;
    logic       ctrl_live;

    logic       restart_seen;

    // step timing and FB count
    logic [8:0] cyc;
    logic [9:0] base;
    wire  [9:0] window = count - base;

    // target T128 = 128 N / Nint, 8 fraction bits, left in the divider's low bits
    logic [23:0] div_reg;
    logic [4:0]  div_steps;
    wire  [15:0] t128 = div_reg[15:0];
    wire  [4:0]  div_top = {div_reg[22:19], div_reg[18]};
    wire         div_fits = div_top >= {1'b0, nint};

    // search
    logic [4:0]  code;
    logic [4:0]  mask;
    logic [2:0]  gate_index;
    logic        exact;
    logic        exact_slow;
    logic        low_valid, high_valid;
    logic [11:0] low_dist, high_dist;
    logic [2:0]  low_gate, high_gate;

    // neighbour test and gain count
    logic [4:0]  measure_code, keep_code, chosen;
    logic [11:0] keep_dist;
    logic [9:0]  count_mid;
    logic [7:0]  gain_d;
    logic [15:0] gain_sum;
    logic [4:0]  gain_m;
    logic        gain_valid;

    // lock detector
    logic [4:0]  window_cyc;
    logic [6:0]  quiet;
    logic [2:0]  hits;
    logic        good_prev, bad_prev;
    logic [6:0]  drift_cnt;
    logic [6:0]  good_cnt;
    logic        retry;
    logic [2:0]  count_prev;
    logic [5:0]  idle_cnt;

    // gate length and target of the test in progress
    wire  [6:0]  gate_len = 7'd4 << gate_index;
    wire  [15:0] target_gate = t128 >> (3'd5 - gate_index);
    wire  [18:0] delta = {1'b0, window, 8'd0} - {3'd0, target_gate};
    wire  [17:0] distance = delta[18] ? -delta[17:0] : delta[17:0];
    wire         ring_fast = !delta[18] && distance >= TWO_COUNTS;
    wire         ring_slow = delta[18] && distance >= TWO_COUNTS;
    wire  [21:0] dist_scaled = {4'd0, distance} << (3'd4 - gate_index);
    wire  [11:0] dist_64 = |dist_scaled[21:16] ? 12'hfff : dist_scaled[15:4];
    wire         judge = cyc == GUARD_LAST + {2'd0, gate_len};

    // pair left by the search: lo = hi - 1
    wire         pair_down = exact && !exact_slow;
    wire  [4:0]  lo_code = pair_down ? code - 5'd1 : code;
    wire  [4:0]  hi_code = pair_down ? code : code + 5'd1;
    wire         lo_exists = !(pair_down && code == 5'd0);
    wire         hi_exists = pair_down || code != 5'd31;
    wire         both_exact = low_valid && high_valid && low_gate == 3'd4 && high_gate == 3'd4;
    wire         measure_lo = !low_valid || (high_valid && low_gate < high_gate);
    wire         neighbour_skipped = cyc == 9'd511;
    wire  [4:0]  neighbour_pick =
        neighbour_skipped         ? chosen :
        dist_64 < keep_dist       ? measure_code :
        dist_64 > keep_dist       ? keep_code :
        measure_code < keep_code  ? measure_code : keep_code;

    // lock windows
    wire         window_end = window_cyc == 5'd31;
    wire         window_good = window >= 10'd31 && window <= 10'd33;
    // quiet: UP, DN, VHI and VLO all low, counted to 64
    wire  [6:0]  quiet_next = (updn || drift_in) ? 7'd0 : (quiet[6] ? quiet : quiet + 7'd1);
    wire  [2:0]  hits_next = (updn && hits != 3'd7) ? hits + 3'd1 : hits;
    wire         window_bad = !window_good || hits_next >= 3'd4;
    wire         fb_dead = idle_cnt[5];

    // Icp: largest m with (2m - 1) D 64 <= K T128 / 256
    wire  [22:0] gain_limit_full = 23'(GAIN_K) * {7'd0, t128};
    wire  [14:0] gain_limit = gain_limit_full[22:8];
    wire  [16:0] gain_trial = {1'b0, gain_sum} + {2'd0, gain_d, 7'd0};
    wire  [10:0] gain_count = {1'b0, window} - {1'b0, count_mid};

    wire         restart_req = cfg_restart != restart_seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= START;
            band_r       <= 5'(BAND);
            icp_r        <= 4'(ICP);
            frz_r        <= 1'b1;
            pre_r        <= PRE_MID;
            mash_r       <= 1'b0;
            armed_r      <= 1'b0;
            ctrl_live    <= 1'b0;
            sel          <= 1'b0;
            rstckv       <= 1'b0;
            lost_clear   <= 1'b1;
            nint         <= 4'(NINT);
            frac         <= 16'(FRAC);
            restart_seen <= 1'b0;
            cyc          <= '0;
            base         <= '0;
            div_reg      <= '0;
            div_steps    <= '0;
            code         <= 5'd16;
            mask         <= 5'd16;
            gate_index   <= '0;
            exact        <= 1'b0;
            exact_slow   <= 1'b0;
            low_valid    <= 1'b0;
            high_valid   <= 1'b0;
            low_dist     <= '0;
            high_dist    <= '0;
            low_gate     <= '0;
            high_gate    <= '0;
            measure_code <= '0;
            keep_code    <= '0;
            keep_dist    <= '0;
            chosen       <= '0;
            count_mid    <= '0;
            gain_d       <= '0;
            gain_sum     <= '0;
            gain_m       <= 5'd1;
            gain_valid   <= 1'b0;
            window_cyc   <= '0;
            quiet        <= '0;
            hits         <= '0;
            good_prev    <= 1'b0;
            bad_prev     <= 1'b0;
            drift_cnt    <= '0;
            good_cnt     <= '0;
            retry        <= 1'b0;
            count_prev   <= '0;
            idle_cnt     <= '0;
            lock         <= 1'b0;
            search_done  <= 1'b0;
            event_loss   <= 1'b0;
            event_drift  <= 1'b0;
            event_error  <= 1'b0;
        end else begin
            lost_clear <= 1'b0;
            cyc        <= cyc + 9'd1;

            // watch FB for activity
            count_prev <= count[2:0];
            if (count[2:0] != count_prev) idle_cnt <= '0;
            else if (!fb_dead)       idle_cnt <= idle_cnt + 6'd1;
            rstckv <= fb_dead;

            // lock windows run from closing
            window_cyc <= window_cyc + 5'd1;
            quiet      <= quiet_next;
            hits       <= window_end ? 3'd0 : hits_next;

            if (lost && state != RETURN) begin
                // REF lost: hand CLK_OUT back to REF first once it returns (R2)
                state    <= RETURN;
                sel      <= 1'b0;
                lock     <= 1'b0;
                frz_r    <= 1'b1;
                pre_r    <= PRE_MID;
                band_r   <= 5'd0;
                mash_r   <= 1'b0;
                armed_r  <= 1'b0;
                good_cnt <= '0;
            end else if (restart_req) begin
                restart_seen <= cfg_restart;
                state        <= START;
                sel          <= 1'b0;
                lock         <= 1'b0;
            end else if (!cfg_enable && state != IDLE) begin
                state <= IDLE;
                sel   <= 1'b0;
                lock  <= 1'b0;
                frz_r <= 1'b1;
            end else begin
                case (state)
                    START: begin
                        sel  <= 1'b0;
                        lock <= 1'b0;
                        if (!ack) begin
                            // reset values once CLK_OUT is on REF (DR5)
                            ctrl_live   <= 1'b1;
                            nint        <= cfg_nint;
                            frac        <= cfg_frac;
                            band_r      <= cfg_band;
                            icp_r       <= cfg_icp;
                            frz_r       <= 1'b1;
                            pre_r       <= PRE_MID;
                            mash_r      <= 1'b0;
                            armed_r     <= 1'b0;
                            retry       <= 1'b0;
                            search_done <= 1'b0;
                            state       <= BIAS;
                            cyc         <= '0;
                            div_reg     <= {5'd0, cfg_nint, cfg_frac[15:8], 7'd0};
                            div_steps   <= '0;
                        end
                    end

                    BIAS: begin
                        // restoring division, one quotient bit a cycle
                        if (div_steps != 5'd19) begin
                            div_steps <= div_steps + 5'd1;
                            if (div_fits)
                                div_reg <= {div_top - {1'b0, nint}, div_reg[17:0], 1'b1};
                            else
                                div_reg <= {div_reg[22:0], 1'b0};
                        end
                        if (div_steps == 5'd19 && {1'b0, cyc} + 10'd1 >= {2'd0, cfg_bias_wait}) begin
                            if (cfg_force_band) begin
                                band_r <= cfg_band;
                                chosen <= cfg_band;
                                search_done <= 1'b1;
                                if (cfg_icp_auto) begin
                                    state <= MID;
                                    cyc   <= '0;
                                end else begin
                                    state       <= CLOSED;
                                    cyc         <= '0;
                                    base        <= count;
                                    window_cyc  <= '0;
                                    quiet       <= '0;
                                    hits        <= '0;
                                    good_prev   <= 1'b0;
                                    pre_r       <= PRE_OFF;
                                    frz_r       <= 1'b0;
                                    mash_r      <= 1'b1;
                                    armed_r     <= 1'b1;
                                    icp_r       <= cfg_icp;
                                end
                            end else begin
                                state      <= SEARCH;
                                band_r     <= 5'd16;
                                code       <= 5'd16;
                                mask       <= 5'd16;
                                gate_index <= '0;
                                exact      <= 1'b0;
                                low_valid  <= 1'b0;
                                high_valid <= 1'b0;
                                cyc        <= '0;
                            end
                        end
                    end

                    PRESET: begin
                        if (cyc == PRESET_LAST) begin
                            if (cfg_force_band) begin
                                band_r      <= cfg_band;
                                chosen      <= cfg_band;
                                search_done <= 1'b1;
                                if (cfg_icp_auto) begin
                                    state <= MID;
                                    cyc   <= '0;
                                end else begin
                                    state       <= CLOSED;
                                    cyc         <= '0;
                                    base        <= count;
                                    window_cyc  <= '0;
                                    quiet       <= '0;
                                    hits        <= '0;
                                    good_prev   <= 1'b0;
                                    pre_r       <= PRE_OFF;
                                    frz_r       <= 1'b0;
                                    mash_r      <= 1'b1;
                                    armed_r     <= 1'b1;
                                    icp_r       <= cfg_icp;
                                end
                            end else begin
                                state      <= SEARCH;
                                band_r     <= 5'd16;
                                code       <= 5'd16;
                                mask       <= 5'd16;
                                gate_index <= '0;
                                exact      <= 1'b0;
                                low_valid  <= 1'b0;
                                high_valid <= 1'b0;
                                cyc        <= '0;
                            end
                        end
                    end

                    SEARCH: begin
                        if (cyc == GUARD_LAST) base <= count;
                        if (judge) begin
                            if (ring_fast || ring_slow) begin
                                // decided: record it, clear the bit if fast, test the next bit
                                if (ring_slow) begin
                                    low_valid <= 1'b1;
                                    low_dist  <= dist_64;
                                    low_gate  <= gate_index;
                                end else begin
                                    high_valid <= 1'b1;
                                    high_dist  <= dist_64;
                                    high_gate  <= gate_index;
                                end
                                if (mask == 5'd1) begin
                                    code  <= ring_fast ? code & ~mask : code;
                                    state <= PAIR;
                                end else begin
                                    code       <= (ring_fast ? code & ~mask : code) | (mask >> 1);
                                    band_r     <= (ring_fast ? code & ~mask : code) | (mask >> 1);
                                    mask       <= mask >> 1;
                                    gate_index <= '0;
                                    cyc        <= '0;
                                end
                            end else if (gate_index == 3'd4) begin
                                // exact match: this band is within two counts at gate 64
                                exact      <= 1'b1;
                                exact_slow <= delta[18];
                                if (delta[18]) begin
                                    low_valid  <= 1'b1;
                                    low_dist   <= dist_64;
                                    low_gate   <= 3'd4;
                                    high_valid <= 1'b0;
                                end else begin
                                    high_valid <= 1'b1;
                                    high_dist  <= dist_64;
                                    high_gate  <= 3'd4;
                                    low_valid  <= 1'b0;
                                end
                                state <= PAIR;
                            end else begin
                                gate_index <= gate_index + 3'd1;
                            end
                        end
                    end

                    PAIR: begin
                        // keep the nearer band of the pair (DR6)
                        gate_index <= 3'd4;
                        if (!lo_exists || !hi_exists || both_exact) begin
                            if (!lo_exists)
                                chosen <= hi_code;
                            else if (!hi_exists)
                                chosen <= lo_code;
                            else
                                chosen <= (high_dist < low_dist) ? hi_code : lo_code;
                            search_done <= 1'b1;
                            state       <= NEIGHBOUR;
                            cyc         <= 9'd511;
                        end else begin
                            measure_code <= measure_lo ? lo_code : hi_code;
                            keep_code    <= measure_lo ? hi_code : lo_code;
                            keep_dist    <= measure_lo ? high_dist : low_dist;
                            band_r       <= measure_lo ? lo_code : hi_code;
                            state        <= NEIGHBOUR;
                            cyc          <= '0;
                        end
                    end

                    NEIGHBOUR: begin
                        // cyc = 511 marks a skipped test: the choice is already made
                        if (cyc == GUARD_LAST) base <= count;
                        if (neighbour_skipped || cyc == GUARD_LAST + 9'd64) begin
                            chosen      <= neighbour_pick;
                            band_r      <= neighbour_pick;
                            search_done <= 1'b1;
                            if (cfg_icp_auto) begin
                                state <= MID;
                                // the band just counted goes on counting from its own base
                                if (!neighbour_skipped && neighbour_pick == measure_code)
                                    cyc <= GUARD_LAST + 9'd65;
                                else
                                    cyc <= '0;
                            end else begin
                                state       <= CLOSED;
                                cyc         <= '0;
                                base        <= count;
                                window_cyc  <= '0;
                                quiet       <= '0;
                                hits        <= '0;
                                good_prev   <= 1'b0;
                                pre_r       <= PRE_OFF;
                                frz_r       <= 1'b0;
                                mash_r      <= 1'b1;
                                armed_r     <= 1'b1;
                                icp_r       <= cfg_icp;
                            end
                        end
                    end

                    MID: begin
                        if (cyc == GUARD_LAST) base <= count;
                        if (cyc == GUARD_LAST + 9'd128) begin
                            count_mid <= window;
                            pre_r     <= PRE_HIGH;
                            state     <= GAIN;
                            cyc       <= '0;
                        end
                    end

                    GAIN: begin
                        if (cyc == PRESET_LAST) base <= count;
                        if (cyc == PRESET_LAST + 9'd128) begin
                            pre_r      <= PRE_MID;
                            state      <= RETMID;
                            cyc        <= '0;
                            gain_m     <= 5'd1;
                            gain_valid <= !gain_count[10] && gain_count != 11'd0;
                            // D saturates at 255 counts; 2 D 64 is the step of (2m - 1) D 64
                            gain_d     <= |gain_count[9:8] ? 8'd255 : gain_count[7:0];
                            gain_sum   <= |gain_count[9:8] ? 16'd16320 : {2'd0, gain_count[7:0], 6'd0};
                        end
                    end

                    RETMID: begin
                        if (!gain_valid) begin
                            gain_m <= 5'd16;
                        end else if (gain_m != 5'd16 && gain_trial <= {2'd0, gain_limit}) begin
                            gain_m   <= gain_m + 5'd1;
                            gain_sum <= gain_trial[15:0];
                        end
                        if (cyc == PRESET_LAST) begin
                            state       <= CLOSED;
                            cyc         <= '0;
                            base        <= count;
                            window_cyc  <= '0;
                            quiet       <= '0;
                            hits        <= '0;
                            good_prev   <= 1'b0;
                            pre_r       <= PRE_OFF;
                            frz_r       <= 1'b0;
                            mash_r      <= 1'b1;
                            armed_r     <= 1'b1;
                            icp_r       <= gain_m[3:0] - 4'd1;
                        end
                    end

                    CLOSED: begin
                        if (window_end) begin
                            base      <= count;
                            good_prev <= window_good;
                            bad_prev  <= 1'b0;
                        end
                        // Lock needs the quiet run to span both good windows, and never comes
                        // with VCTRL past a comparator (a ring out of reach slips slowly enough to
                        // pass the window counts).
                        if (window_end && window_good && good_prev && quiet_next[6]) begin
                            lock      <= 1'b1;
                            retry     <= 1'b0;
                            state     <= LOCKED;
                            drift_cnt <= '0;
                        end else if (cyc == TIMEOUT_LAST) begin
                            // no lock: one more search, then give up with the ring parked
                            frz_r   <= 1'b1;
                            pre_r   <= PRE_MID;
                            mash_r  <= 1'b0;
                            armed_r <= 1'b0;
                            cyc     <= '0;
                            if (!retry) begin
                                retry <= 1'b1;
                                state <= PRESET;
                            end else begin
                                band_r      <= 5'd0;
                                state       <= ERROR;
                                event_error <= ~event_error;
                            end
                        end
                    end

                    LOCKED: begin
                        sel <= !cfg_bypass;
                        if (window_end) begin
                            base     <= count;
                            bad_prev <= window_bad;
                        end
                        if (drift_in) drift_cnt <= (drift_cnt == DRIFT_LAST) ? drift_cnt : drift_cnt + 7'd1;
                        else          drift_cnt <= '0;
                        if ((window_end && window_bad && bad_prev) || fb_dead) begin
                            event_loss <= ~event_loss;
                            state      <= LEAVE;
                            sel        <= 1'b0;
                            lock       <= 1'b0;
                            frz_r      <= 1'b1;
                        end else if (drift_cnt == DRIFT_LAST) begin
                            event_drift <= ~event_drift;
                            state       <= LEAVE;
                            sel         <= 1'b0;
                            lock        <= 1'b0;
                            frz_r       <= 1'b1;
                        end
                    end

                    LEAVE: begin
                        // band and preset stay until CLK_OUT is back on REF
                        if (!ack) begin
                            pre_r   <= PRE_MID;
                            mash_r  <= 1'b0;
                            armed_r <= 1'b0;
                            state   <= PRESET;
                            cyc     <= '0;
                        end
                    end

                    RETURN: begin
                        if (ack || rlost) begin
                            good_cnt <= '0;
                        end else if (good_cnt == 7'd63) begin
                            lost_clear <= 1'b1;
                            good_cnt   <= 7'd64;
                        end else if (good_cnt == 7'd64) begin
                            if (!lost) begin
                                if (cfg_enable) state <= BIAS;
                                else            state <= IDLE;
                                cyc       <= '0;
                                div_reg   <= {5'd0, nint, frac[15:8], 7'd0};
                                div_steps <= '0;
                                retry     <= 1'b0;
                                search_done <= 1'b0;
                            end
                        end else begin
                            good_cnt <= good_cnt + 7'd1;
                        end
                    end

                    ERROR: ;

                    IDLE: begin
                        sel  <= 1'b0;
                        lock <= 1'b0;
                        if (!ack) begin
                            band_r  <= 5'd0;
                            pre_r   <= PRE_MID;
                            frz_r   <= 1'b1;
                            mash_r  <= 1'b0;
                            armed_r <= 1'b0;
                            if (cfg_enable) state <= START;
                        end
                    end

                    default: state <= START;
                endcase
            end
        end
    end

    // Hold the controls through a reset that comes while the ring drives CLK_OUT, and give the
    // reset values only once ACK shows REF (DR5). The hold copies reset only in that case, or
    // once the reset has lasted four REF cycles.
    always_ff @(posedge clk or negedge ctrl_rst_n) begin
        if (!ctrl_rst_n) begin
            band_hold  <= 5'(BAND);
            icp_hold   <= 4'(ICP);
            frz_hold   <= 1'b1;
            pre_hold   <= PRE_MID;
            mash_hold  <= 1'b0;
            armed_hold <= 1'b0;
        end else if (ctrl_live) begin
            band_hold  <= band_r;
            icp_hold   <= icp_r;
            frz_hold   <= frz_r;
            pre_hold   <= pre_r;
            mash_hold  <= mash_r;
            armed_hold <= armed_r;
        end
    end

    assign band    = ctrl_live ? band_r : band_hold;
    assign icp     = ctrl_live ? icp_r : icp_hold;
    assign frz     = ctrl_live ? frz_r : frz_hold;
    assign pre     = ctrl_live ? pre_r : pre_hold;
    assign mash_on = ctrl_live ? mash_r : mash_hold;
    assign armed   = ctrl_live ? armed_r : armed_hold;

    assign state_code = state;

    wire unused = &{1'b0, div_reg[23], gain_trial[16], gain_limit_full[7:0], dist_scaled[3:0]};
endmodule

`default_nettype wire
