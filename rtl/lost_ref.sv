// plumsa lost-reference detector and parking
`timescale 1ns / 1ps
`default_nettype none

module lost_ref (
    input  wire ref_clk,
    input  wire fb,
    input  wire rst_n,
    input  wire rst_fb_n,
    input  wire armed,       // loop closed, synchronised to FB
    input  wire rlost,       // pfd timer: no REF rising edge for 15 to 35 ns
    input  wire clear,       // REF domain: in reset, or REF good for 64 cycles
    output logic lost,
    output wire lost_fb,     // flag synchronised to FB
    output logic parked
);
    // Count FB falling edges in two chains, one held cleared while REF is high, the other while
    // REF is low, so that any REF edge clears one. Each chain is a reset synchroniser (ones
    // shifted in), which keeps the asynchronous release safe.
    wire clear_low_n  = ~ref_clk & armed;
    wire clear_high_n = ref_clk & armed;
    logic [2:0] edges_low, edges_high;

    always_ff @(negedge fb or negedge clear_low_n) begin
        if (!clear_low_n) edges_low <= '0;
        else              edges_low <= {edges_low[1:0], 1'b1};
    end

    always_ff @(negedge fb or negedge clear_high_n) begin
        if (!clear_high_n) edges_high <= '0;
        else               edges_high <= {edges_high[1:0], 1'b1};
    end

    wire missing = edges_low[2] | edges_high[2];

    // Set the flag without any clock, since REF is what was lost; only the REF domain clears it.
    // The set is off during reset.
    wire set_lost = (rlost | missing) & rst_n;

    always_ff @(posedge ref_clk or posedge set_lost) begin
        if (set_lost)    lost <= 1'b1;
        else if (clear)  lost <= 1'b0;
    end

    // Count 16 FB cycles once the flag is seen in FB, then the parked ring may take CLK_OUT.
    logic [3:0] settle;

    sync2 sync_lost (.clk(fb), .rst_n(rst_fb_n), .d(lost), .q(lost_fb));

    always_ff @(posedge fb or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            settle <= '0;
            parked <= 1'b0;
        end else if (!lost_fb) begin
            settle <= '0;
            parked <= 1'b0;
        end else if (!parked) begin
            settle <= settle + 4'd1;
            parked <= (settle == 4'd15);
        end
    end
endmodule

`default_nettype wire
