// plumsa FB edge counter
`timescale 1ns / 1ps
`default_nettype none

module fb_counter (
    input  wire       fb,
    input  wire       rst_n,
    output wire [9:0] count_gray
);
    logic       half;
    logic       lsb;
    logic [8:0] upper;
    logic [8:0] upper_gray;

    // Only this flop runs at FB's full rate; the rest runs at FB/2. The Gray word's bit 0 moves on
    // odd counts (rising FB/2) and its upper bits on even counts (falling FB/2), so one bit changes
    // per FB edge, each a fixed two flop delays after it, and a sample is always a valid code.
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) half <= 1'b0;
        else        half <= ~half;
    end

    always_ff @(posedge half or negedge rst_n) begin
        if (!rst_n) lsb <= 1'b0;
        else        lsb <= ~lsb;
    end

    // count FB/2 falling edges, Gray coded
    wire [8:0] upper_next = upper + 9'd1;

    always_ff @(negedge half or negedge rst_n) begin
        if (!rst_n) begin
            upper      <= '0;
            upper_gray <= '0;
        end else begin
            upper      <= upper_next;
            upper_gray <= upper_next ^ (upper_next >> 1);
        end
    end

    assign count_gray = {upper_gray, lsb};
endmodule

`default_nettype wire
