// ----------------------------------------------------------------------------
// seq_divider.sv: restoring divider, one quotient bit a cycle
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module seq_divider (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [16:0] dividend,
    input  logic [10:0] divisor,
    input  logic [3:0]  bits,       // quotient bits, 1 to 10
    output logic        busy,
    output logic        done,
    output logic [9:0]  quotient    // saturates at 2^bits - 1
);

    logic [20:0] remainder, shifted;
    logic [3:0]  position;
    logic [9:0]  all_ones;

    assign all_ones = 10'((11'd1 << bits) - 11'd1);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            busy      <= 1'b0;
            done      <= 1'b0;
            remainder <= '0;
            shifted   <= '0;
            position  <= '0;
            quotient  <= '0;
        end else begin
            done <= 1'b0;

            // load, with the overflow test against divisor * 2^bits
            if (start) begin
                remainder <= 21'(dividend);
                shifted   <= 21'(divisor) << (bits - 4'd1);
                position  <= bits;
                quotient  <= '0;
                if (divisor == '0 || 21'(dividend) >= (21'(divisor) << bits)) begin
                    quotient <= all_ones;
                    busy     <= 1'b0;
                    done     <= 1'b1;
                end else begin
                    busy <= 1'b1;
                end

            // one bit a cycle, most significant first
            end else if (busy) begin
                quotient <= {quotient[8:0], remainder >= shifted};
                if (remainder >= shifted)
                    remainder <= remainder - shifted;
                shifted  <= shifted >> 1;
                position <= position - 4'd1;
                if (position == 4'd1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end

endmodule
