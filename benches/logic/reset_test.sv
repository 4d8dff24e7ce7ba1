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

    int unknown_bits = 0;
    logic [21:0] seen_cosim = '0;

    task automatic sample(string when);
        for (int k = 0; k < 22; k++) begin
            if ((dout[k] === 1'bx || dout[k] === 1'bz) && !seen_cosim[k]) begin
                seen_cosim[k] = 1;
                unknown_bits++;
                $display("reset test: pll_cosim dout[%0d] is %b %s", k, dout[k], when);
            end
        end
    endtask

    initial begin
        // reset with every input that may be X at X
        {up, dn, vhi, vlo, ack, rlost} = 'x;
        #400;
        sample("at the end of reset");

        // release with defined inputs, every clock running
        {up, dn, vhi, vlo, ack, rlost} = '0;
        @(negedge ref_clk) rst_n = 1;
        repeat (400) begin
            @(posedge ref_clk);
            #1 sample("after reset");
        end
        $display("reset test: %0d unknown output bits", unknown_bits);
        $finish;
    end
endmodule

`default_nettype wire
