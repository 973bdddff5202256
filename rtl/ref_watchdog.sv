// ----------------------------------------------------------------------------
// ref_watchdog.sv: loss of reference on fb_clk, and the pump hold
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module ref_watchdog (
    input  logic ref_clk,
    input  logic fb_clk,
    input  logic rst_n,         // pin, released here on fb_clk
    input  logic locked,        // reference domain lock_q
    input  logic dn,
    output logic lor,
    output logic pump_hold
);

    localparam int STALE_CYCLES = 5;
    localparam int PERIOD_MAX   = 31;

    logic       fb_rst_n;
    logic [3:0] ref_gray, seen_gray, last_gray;
    logic [6:0] stale, stale_limit;
    logic [4:0] period_longest;
    logic       fb_locked;

    function automatic logic [3:0] gray_next(input logic [3:0] gray);
        logic [3:0] binary;
        binary[3] = gray[3];
        for (int bit_index = 2; bit_index >= 0; bit_index--)
            binary[bit_index] = binary[bit_index+1] ^ gray[bit_index];
        binary = binary + 4'd1;
        return binary ^ (binary >> 1);
    endfunction

    // reference side: a Gray count of reference edges
    // It leaves reset on the pin itself, not on the reference-domain reset, so that the
    // first reference edge after reset already counts. Only bit 0 moves on that edge and
    // either outcome is a valid count, so its removal needs no timing check.
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) ref_gray <= '0;
        else        ref_gray <= gray_next(ref_gray);

    // fb_clk side, out of reset on its own clock so that it runs without a reference
    reset_sync fb_reset (.clk(fb_clk), .arst_n(rst_n), .rst_n(fb_rst_n));

    sync_bits #(.WIDTH(4)) gray_sync (.clk(fb_clk), .rst_n(fb_rst_n), .in(ref_gray), .out(seen_gray));
    sync_bits #(.WIDTH(1)) lock_sync (.clk(fb_clk), .rst_n(fb_rst_n), .in(locked), .out(fb_locked));

    // Stale limit. Locked, fb_clk equals the reference and lor comes on the eighth fb_clk
    // edge without a reference edge: three for the synchroniser and the compare, five more
    // unchanged. Unlocked, fb_clk can run many times faster than a slow reference, so the
    // limit is four times the longest reference period seen since lock, counted in fb_clk
    // edges. Four covers the ring's jump from its idle setting to the first search band.
    always_comb begin
        stale_limit = 7'(period_longest) << 2;
        if (fb_locked || stale_limit < 7'(STALE_CYCLES))
            stale_limit = 7'(STALE_CYCLES);
    end

    always_ff @(posedge fb_clk or negedge fb_rst_n)
        if (!fb_rst_n) begin
            last_gray      <= '0;
            stale          <= '0;
            period_longest <= '0;
            lor            <= 1'b0;
        end else begin
            last_gray <= seen_gray;
            if (seen_gray != last_gray) begin
                stale <= '0;
                lor   <= 1'b0;
                if (stale >= 7'(PERIOD_MAX))
                    period_longest <= 5'(PERIOD_MAX);
                else if (5'(stale) + 5'd1 > period_longest)
                    period_longest <= 5'(stale) + 5'd1;
            end else if (stale < stale_limit) begin
                stale <= stale + 7'd1;
            end else begin
                lor <= 1'b1;
            end
            if (fb_locked)
                period_longest <= '0;
        end

    // Pump hold, sampled on the falling fb_clk edge, one d2 period after the rising edge
    // that raises DN, by which time a locked DN pulse has ended. It then holds while DN
    // stays high and no reference edge has come, so that it spans a missing reference
    // edge until lor. A reference edge seen in the last fb_clk cycle lifts it: after a
    // short gap the PFD pairs each returning reference edge with the divider edge before
    // it, and only the pump, slipping the PFD by one cycle, brings the loop back.
    always_ff @(negedge fb_clk or negedge fb_rst_n)
        if (!fb_rst_n) pump_hold <= 1'b0;
        else           pump_hold <= (fb_locked | (pump_hold & seen_gray == last_gray)) & dn;

endmodule
