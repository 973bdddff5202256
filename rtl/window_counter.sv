// ----------------------------------------------------------------------------
// window_counter.sv: two gated ripple counters on d2, ping-pong windows
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module window_counter #(
    parameter int WIDTH = 10
) (
    input  logic             d2,
    input  logic             rst_n,
    input  logic             run,        // reference domain: a window is open
    input  logic             select,     // reference domain: 0 counts on A, 1 on B
    input  logic             clear_a,
    input  logic             clear_b,
    output logic [WIDTH-1:0] count_a,
    output logic [WIDTH-1:0] count_b,
    output logic             overflow_a,
    output logic             overflow_b
);

    logic [1:0] first, window;

    // Both bits cross on the falling d2 edge, half a d2 period from the rising edges that
    // are counted. Only one of them changes at a window boundary, so A closes on the very
    // edge that opens B and no d2 edge is lost or counted twice.
    always_ff @(negedge d2 or negedge rst_n)
        if (!rst_n) begin
            first  <= 2'b00;
            window <= 2'b00;
        end else begin
            first  <= {run, select};
            window <= first;
        end

    ripple_counter #(.WIDTH(WIDTH)) counter_a (
        .d2(d2), .gate(window[1] & ~window[0]), .clear(clear_a), .count(count_a), .overflow(overflow_a));

    ripple_counter #(.WIDTH(WIDTH)) counter_b (
        .d2(d2), .gate(window[1] & window[0]), .clear(clear_b), .count(count_b), .overflow(overflow_b));

endmodule
