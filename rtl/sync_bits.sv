// ----------------------------------------------------------------------------
// sync_bits.sv: two-flop synchroniser with asynchronous reset
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module sync_bits #(
    parameter int   WIDTH = 1,
    parameter logic RESET = 1'b0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] in,
    output logic [WIDTH-1:0] out
);

    logic [WIDTH-1:0] first;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            first <= {WIDTH{RESET}};
            out   <= {WIDTH{RESET}};
        end else begin
            first <= in;
            out   <= first;
        end

endmodule
