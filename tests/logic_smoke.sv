// plumsa logic smoke test
`timescale 1ns / 1fs
`default_nettype none

// A behavioural loop around pll_cosim: a ring with 32 linear bands, a divider that latches its
// modulus at the cycle boundary, a detector with a 0.2 ns reset, a pump into R and C1, a preset,
// and a two-flop mux. It runs a cold start to lock, stops REF, and brings it back.
module logic_smoke #(
    parameter int NINT        = 10,
    parameter int FRAC        = 0,
    parameter int EXPECT_BAND = 13,    // nearest band at mid-supply
    parameter int OTHER_BAND  = 13,    // the other side's band, when within a count of the nearest
    parameter int EXPECT_ICP  = 6      // round(102 N / (Nint D)) - 1, D = 0.4 V KVCO 1.28 us / Nint
);
    // ring and loop at the typical corner
    localparam real F0     = 0.200;     // GHz, band 0 at mid-supply
    localparam real FSTEP  = 0.0595;    // GHz a band
    localparam real KVCO   = 0.270;     // GHz/V
    localparam real R      = 6.0e3;
    localparam real C1     = 60.0e-12;
    localparam real VMID   = 0.9;

    logic ref_clk = 1'b0, ref_run = 1'b1, rst_n = 1'b1;
    logic ckv = 1'b0, fb = 1'b0, up = 1'b0, dn = 1'b0, ack = 1'b0;
    logic rlost = 1'b1;
    real  vc1 = 0.9, kick = 0.0;
    wire  [21:0] dout;

    wire [4:0] band  = dout[21:17];
    wire [3:0] icp   = dout[16:13];
    wire       frz   = dout[12];
    wire [1:0] pre   = dout[11:10];
    wire       sel   = dout[9];
    wire       rstref = dout[8];
    wire       rstckv = dout[7];
    wire       por   = dout[6];
    wire [3:0] p     = dout[5:2];
    wire       lock  = dout[1];
    wire       irq   = dout[0];
    wire       vhi   = vc1 > VMID + 0.35;
    wire       vlo   = vc1 < VMID - 0.35;

    pll_cosim #(.NINT(NINT), .FRAC(FRAC)) dut (.din({ref_clk, fb, rst_n, up, dn, vhi, vlo, ack, rlost}), .dout(dout));

    // reference, 100 MHz
    always #5 if (ref_run) ref_clk = ~ref_clk;

    // pfd timer: RLOST 25 ns after the last REF rising edge
    real last_ref = 0.0;
    always @(posedge ref_clk) begin
        last_ref = $realtime;
        rlost <= 1'b0;
    end
    always #1 if ($realtime - last_ref > 25.0) rlost <= 1'b1;

    // ring: frequency from band and VCTRL; a phase kick from R shortens the next half period
    real freq, half;
    always begin
        freq = F0 + FSTEP * band + KVCO * (vc1 - VMID);
        if (freq < 0.05) freq = 0.05;
        half = 0.5 / freq - kick;
        kick = 0.0;
        #(half > 0.05 ? half : 0.05);
        ckv = ~ckv;
    end

    // divider: modulus taken at the cycle boundary, FB high for half the cycle
    integer div_count = 0, modulus = NINT;
    always @(posedge ckv) begin
        if (div_count == 0) begin
            modulus = p;
            fb <= 1'b1;
        end
        if (div_count == modulus / 2) fb <= 1'b0;
        div_count = (div_count + 1 >= modulus) ? 0 : div_count + 1;
    end

    // detector and pump
    real t_up = 0.0, t_dn = 0.0;
    // a pulse runs from the first edge that raised it
    always @(posedge ref_clk) if (!up) begin up <= 1'b1; t_up = $realtime; end
    always @(posedge fb)      if (!dn) begin dn <= 1'b1; t_dn = $realtime; end
    always @(posedge (up & dn)) begin
        real net, icp_a;
        #0.2;
        up <= 1'b0;
        dn <= 1'b0;
        net   = (t_dn - t_up) * 1.0e-9;
        icp_a = (icp + 1) * 10.0e-6;
        if (!frz && pre[0] == 1'b0) begin
            vc1  = vc1 + icp_a * net / C1;
            // R's share: the ring runs Kvco Icp R faster for the pulse's width
            kick = KVCO * icp_a * R * net * 1.0e9 / freq;
        end
    end

    // preset: 100 ns to settle
    always #10 begin
        if (pre == 2'b01) vc1 = vc1 + (VMID - vc1) * 0.1;
        if (pre == 2'b11) vc1 = vc1 + (VMID + 0.4 - vc1) * 0.1;
    end

    // mux: two flops on the selected side's falling edge
    logic [1:0] ckv_side = 2'b00;
    always @(negedge ckv or posedge por or posedge rstckv) begin
        if (por || rstckv) ckv_side <= 2'b00;
        else               ckv_side <= {ckv_side[0], sel};
    end
    always @* ack = ckv_side[1];

    // checks
    integer errors = 0;
    real t_release, t_lock, t_stop, t_frz;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            errors++;
            $display("logic smoke: FAIL %s", what);
        end else begin
            $display("logic smoke: ok   %s", what);
        end
    endtask

    initial begin
        $display("logic smoke: reset release at 100 ns, N = %0d + %0d / 65536", NINT, FRAC);
        #1 rst_n = 1'b0;
        #99 rst_n = 1'b1;
        t_release = $realtime;

        fork
            wait (lock);
            #15000;
        join_any
        t_lock = $realtime;
        $display("logic smoke: lock flag at %0.2f us after release, band %0d, icp code %0d",
                 (t_lock - t_release) / 1000.0, band, icp);
        check(lock && t_lock - t_release < 10000.0, "lock within 10 us");
        check(band == EXPECT_BAND || band == OTHER_BAND,
              $sformatf("nearest band %0d (or %0d)", EXPECT_BAND, OTHER_BAND));
        check(icp >= EXPECT_ICP - 1 && icp <= EXPECT_ICP + 1,
              $sformatf("icp code %0d +- 1 for Kvco 270 MHz/V", EXPECT_ICP));
        #200;
        check(sel && ack, "CLK_OUT handed to the ring after lock");
        check(irq == 1'b0, "no interrupt while locked");

        $display("logic smoke: 2 us locked, then REF stops");
        #2000;
        check(lock, "still locked after 2 us");
        ref_run = 1'b0;
        t_stop = $realtime;
        wait (frz);
        t_frz = $realtime;
        $display("logic smoke: FRZ %0.1f ns after REF's last edge", t_frz - last_ref);
        check(t_frz - last_ref < 40.0, "frozen within 4 reference periods");
        #1;
        check(band == 0 && pre == 2'b01, "parked at band 0, PRE 01");
        check(irq, "interrupt on lost reference");
        #1000;
        check(sel && ack, "CLK_OUT on the parked ring");

        $display("logic smoke: REF returns");
        ref_run = 1'b1;
        #40;
        check(!rstref && !sel, "SEL back to REF at once");
        check(band == 0, "band held at 0 until ACK shows REF");
        fork
            wait (lock);
            #15000;
        join_any
        check(lock, "relocked after REF's return");
        $display("logic smoke: relock %0.2f us after REF's return, band %0d",
                 ($realtime - t_stop - 1000.0) / 1000.0, band);
        #200;
        check(sel, "handed back to the ring");

        if (errors == 0) $display("logic smoke: PASS");
        else             $display("logic smoke: %0d FAILED", errors);
        $finish;
    end

    // progress
    logic [3:0] state_seen = 4'hf;
    always @(posedge ref_clk) begin
        if (dut.logic_top.state_code != state_seen) begin
            state_seen = dut.logic_top.state_code;
            $display("logic smoke: %8.1f ns state %0d band %0d pre %b frz %b icp %0d",
                     $realtime, state_seen, band, pre, frz, icp);
        end
    end
endmodule

`default_nettype wire
