// ----------------------------------------------------------------------------
// ref_watchdog.sv: loss of reference on fb_clk, and the pump hold
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module ref_watchdog (
    input  logic ref_clk,
    input  logic ref_rst_n,     // reference domain, released on ref_clk
    input  logic fb_clk,
    input  logic rst_n,         // pin, released here on fb_clk
    input  logic locked,        // reference domain lock_q
    input  logic dn,
    output logic lor,
    output logic pump_hold
);

    localparam int STALE_CYCLES = 5;

    logic       fb_rst_n;
    logic [3:0] ref_count, ref_gray, seen_gray, last_gray;
    logic [3:0] stale;
    logic       fb_locked;

    // reference side: a Gray count of reference edges
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) ref_count <= '0;
        else            ref_count <= ref_count + 4'd1;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) ref_gray <= '0;
        else            ref_gray <= (ref_count + 4'd1) ^ ((ref_count + 4'd1) >> 1);

    // fb_clk side, out of reset on its own clock so that it runs without a reference
    reset_sync fb_reset (.clk(fb_clk), .arst_n(rst_n), .rst_n(fb_rst_n));

    sync_bits #(.WIDTH(4)) gray_sync (.clk(fb_clk), .rst_n(fb_rst_n), .in(ref_gray), .out(seen_gray));
    sync_bits #(.WIDTH(1)) lock_sync (.clk(fb_clk), .rst_n(fb_rst_n), .in(locked), .out(fb_locked));

    // lor on the eighth fb_clk edge without a reference edge: three for the synchroniser and
    // the compare, five more unchanged. fb_clk is at most 3.2 times the reference (6.45 GHz
    // at N = 8), so a moving count is seen to change at least every fourth edge.
    always_ff @(posedge fb_clk or negedge fb_rst_n)
        if (!fb_rst_n) begin
            last_gray <= '0;
            stale     <= '0;
            lor       <= 1'b0;
        end else begin
            last_gray <= seen_gray;
            if (seen_gray != last_gray) begin
                stale <= '0;
                lor   <= 1'b0;
            end else if (stale != 4'(STALE_CYCLES)) begin
                stale <= stale + 4'd1;
            end else begin
                lor <= 1'b1;
            end
        end

    // While locked, DN still high at the next fb_clk edge means that no reference edge
    // came in a whole cycle, so the pump is held before the watchdog can decide.
    always_ff @(posedge fb_clk or negedge fb_rst_n)
        if (!fb_rst_n) pump_hold <= 1'b0;
        else           pump_hold <= fb_locked & dn;

endmodule
