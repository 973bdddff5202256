// ----------------------------------------------------------------------------
// vco_domain.sv: ring stop and output gate, clocked by the ring
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module vco_domain (
    input  logic d2,
    input  logic rst_n,     // pin
    input  logic go,        // pins and the release's stop request
    output logic ring_on,
    output logic awake
);

    logic [2:0] stopping;
    logic       reset_stop;
    logic [1:0] wake;

    // The ring stops on the third d2 edge after go falls, by which time out_buf's two
    // falling-edge flops have shut its gate. go rising restarts it at once, so it also
    // runs with no reference.
    always_ff @(posedge d2 or posedge go)
        if (go) stopping <= '0;
        else    stopping <= {stopping[1:0], 1'b1};

    // Reset sets a second stop, which holds the ring only while go is low and is lifted
    // on the first d2 edge with go high. A power-up into standby gives the chain neither
    // a go edge nor a d2 edge to load it, and this stop needs neither.
    always_ff @(posedge d2 or negedge rst_n)
        if (!rst_n)  reset_stop <= 1'b1;
        else if (go) reset_stop <= 1'b0;

    assign ring_on = rst_n & ~stopping[2] & (go | ~reset_stop);

    // the output's own enable waits two d2 edges after go rises
    always_ff @(posedge d2 or negedge go)
        if (!go) wake <= '0;
        else     wake <= {wake[0], 1'b1};

    assign awake = wake[1];

endmodule
