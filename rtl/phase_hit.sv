// ----------------------------------------------------------------------------
// phase_hit.sv: PFD pulse wider than the d2 cell, on falling d2
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module phase_hit (
    input  logic d2,
    input  logic rst_n,     // pin
    input  logic up,
    input  logic dn,
    output logic hit
);

    logic [1:0] up_sync, dn_sync;

    // The falling d2 edges next to the divider edge come half a d2 period before and
    // after it, shifted by div_prog's latency, and the window counters take the reference
    // on those same edges. A pulse that covers one has carried the reference edge out of
    // its d2 cell, so a window ending there counts 16 N +-1, and one such pulse is enough.
    // A locked pulse (the PFD's reset and the static offset) covers none at any N. UP
    // rises and DN falls with the reference edge, asynchronous to d2, so each goes through
    // two flip-flops, and hit is registered because it clears lock asynchronously.
    always_ff @(negedge d2 or negedge rst_n)
        if (!rst_n) begin
            up_sync <= '0;
            dn_sync <= '0;
            hit     <= 1'b0;
        end else begin
            up_sync <= {up_sync[0], up};
            dn_sync <= {dn_sync[0], dn};
            hit     <= up_sync[1] | dn_sync[1];
        end

endmodule
