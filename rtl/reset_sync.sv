// ----------------------------------------------------------------------------
// reset_sync.sv: asynchronous assert, synchronous release
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module reset_sync (
    input  logic clk,
    input  logic arst_n,
    output logic rst_n
);

    logic first;

    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) begin
            first <= 1'b0;
            rst_n <= 1'b0;
        end else begin
            first <= 1'b1;
            rst_n <= first;
        end

endmodule
