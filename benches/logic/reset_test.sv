// plumsa logic reset test
`timescale 1ns / 1ps
`default_nettype none

module reset_test;
    // clocks: REF 100 MHz, FB about 120 MHz, PCLK 50 MHz, never in step
    logic ref_clk = 0, fb = 0, pclk = 0;
    always #5     ref_clk = ~ref_clk;
    always #4.13  fb      = ~fb;
    always #10.07 pclk    = ~pclk;

    logic       rst_n = 0;
    logic       up, dn, vhi, vlo, ack, rlost;

    // wrapper, its bus idle
    wire [21:0] dout;
    pll_cosim u_cosim (
        .din  ({ref_clk, fb, rst_n, up, dn, vhi, vlo, ack, rlost}),
        .dout (dout)
    );

    // pll_logic itself, with the bus
    logic        psel, penable, pwrite;
    logic [7:0]  paddr;
    logic [31:0] pwdata;
    wire  [31:0] prdata;
    wire         pready, pslverr, frz, sel, rstref, rstckv, por, lock, irq;
    wire  [4:0]  band;
    wire  [3:0]  icp, p;
    wire  [1:0]  pre;

    pll_logic u_logic (
        .ref_clk (ref_clk), .fb (fb), .rst_n (rst_n), .up (up), .dn (dn), .vhi (vhi), .vlo (vlo),
        .ack (ack), .rlost (rlost), .pclk (pclk), .presetn (rst_n), .psel (psel), .penable (penable),
        .pwrite (pwrite), .paddr (paddr), .pwdata (pwdata), .prdata (prdata), .pready (pready),
        .pslverr (pslverr), .band (band), .icp (icp), .frz (frz), .pre (pre), .sel (sel),
        .rstref (rstref), .rstckv (rstckv), .por (por), .p (p), .lock (lock), .irq (irq)
    );

    // every output bit of both, with its name
    wire [21:0] logic_out = {band, icp, frz, pre, sel, rstref, rstckv, por, p, lock, irq};
    wire [33:0] bus_out   = {prdata, pready, pslverr};
    string logic_names[22] = '{"irq", "lock", "p0", "p1", "p2", "p3", "por", "rstckv", "rstref", "sel",
                               "pre0", "pre1", "frz", "icp0", "icp1", "icp2", "icp3", "band0", "band1",
                               "band2", "band3", "band4"};

    int unknown_bits = 0;
    logic [21:0] seen_cosim = '0, seen_logic = '0;
    logic [33:0] seen_bus = '0;

    function automatic string bus_name(int k);
        if (k == 0) return "pslverr";
        if (k == 1) return "pready";
        return $sformatf("prdata[%0d]", k - 2);
    endfunction

    // count a bit once; bits unknown in the first REF cycles of the reset are only reported
    task automatic sample(string when, bit count);
        for (int k = 0; k < 22; k++) begin
            if ((dout[k] === 1'bx || dout[k] === 1'bz) && !seen_cosim[k]) begin
                seen_cosim[k] = count;
                unknown_bits += count;
                $display("reset test: pll_cosim dout[%0d] (%s) is %b %s", k, logic_names[k], dout[k], when);
            end
            if ((logic_out[k] === 1'bx || logic_out[k] === 1'bz) && !seen_logic[k]) begin
                seen_logic[k] = count;
                unknown_bits += count;
                $display("reset test: pll_logic %s is %b %s", logic_names[k], logic_out[k], when);
            end
        end
        for (int k = 0; k < 34; k++) begin
            if ((bus_out[k] === 1'bx || bus_out[k] === 1'bz) && !seen_bus[k]) begin
                seen_bus[k] = count;
                unknown_bits += count;
                $display("reset test: pll_logic %s is %b %s", bus_name(k), bus_out[k], when);
            end
        end
    endtask

    int held_bits;

    initial begin
        // reset with every input that may be X at X, every clock running
        {up, dn, vhi, vlo, ack, rlost} = 'x;
        {psel, penable, pwrite, paddr, pwdata} = 'x;

        // Leave the reset's first five REF rising edges out: the lost-reference flag is cleared
        // at the first, and the held controls take their reset values at the fourth.
        repeat (5) @(posedge ref_clk);
        #1 sample("in the first REF cycles of reset (not counted)", 0);
        $display("reset test: reset held, counting unknown outputs");
        repeat (35) begin
            @(ref_clk);
            #1 sample("while reset is held", 1);
            @(ref_clk);
            #1 sample("while reset is held", 1);
        end
        held_bits = unknown_bits;
        $display("reset test: %0d unknown output bits while reset is held", held_bits);

        // release with defined inputs, every clock running
        {up, dn, vhi, vlo, ack, rlost} = '0;
        {psel, penable, pwrite, paddr, pwdata} = '0;
        @(negedge ref_clk) rst_n = 1;
        $display("reset test: reset released");
        repeat (400) begin
            @(posedge ref_clk);
            #1 sample("after reset", 1);
        end
        $display("reset test: %0d unknown output bits after release", unknown_bits - held_bits);
        $display("reset test: %0d unknown output bits", unknown_bits);
        $finish;
    end
endmodule

`default_nettype wire
