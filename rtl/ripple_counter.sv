// ----------------------------------------------------------------------------
// ripple_counter.sv: VCO/2 edge counter, gated and cleared
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module ripple_counter #(
    parameter int WIDTH = 10
) (
    input  logic             d2,
    input  logic             gate,      // changes on falling d2 only
    input  logic             clear,     // raised only while the gate is shut
    output logic [WIDTH-1:0] count,
    output logic             overflow
);

    // first stage on d2
    always_ff @(posedge d2 or posedge clear)
        if (clear)     count[0] <= 1'b0;
        else if (gate) count[0] <= ~count[0];

    // each later stage on the falling edge of the one before
    for (genvar bit_index = 1; bit_index < WIDTH; bit_index++) begin : stage
        always_ff @(negedge count[bit_index-1] or posedge clear)
            if (clear) count[bit_index] <= 1'b0;
            else       count[bit_index] <= ~count[bit_index];
    end

    // carry out of the last stage, held until the clear
    always_ff @(negedge count[WIDTH-1] or posedge clear)
        if (clear) overflow <= 1'b0;
        else       overflow <= 1'b1;

endmodule
