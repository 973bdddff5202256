// ----------------------------------------------------------------------------
// ref_buf.sv: reference buffer as a pure delay
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module ref_buf (
  input  logic ref_in,
  output logic ref_clk = 1'b0
);
  import wimtoc_table::*;

  real delay_ps;

  initial delay_ps = table_value("ref_buf_delay_s") * 1e12;

  always @(ref_in)
    ref_clk <= #(delay_ps) ref_in;

endmodule
