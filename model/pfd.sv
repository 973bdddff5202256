// ----------------------------------------------------------------------------
// pfd.sv: tri-state phase detector with a delayed reset
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module pfd (
  input  logic ref_clk,
  input  logic fb_clk,
  input  logic en,
  output logic up = 1'b0,
  output logic dn = 1'b0
);
  import wimtoc_table::*;

  real reset_ps;

  initial reset_ps = table_value("pfd_reset_s") * 1e12;

  always @(posedge ref_clk)
    if (en)
      up = 1'b1;

  always @(posedge fb_clk)
    if (en)
      dn = 1'b1;

  // Both high starts the reset, which clears both a reset pulse later
  always @(posedge up or posedge dn)
    if (up && dn) begin : resetting
      #(reset_ps);
      up = 1'b0;
      dn = 1'b0;
    end

  always @(en)
    if (!en) begin
      disable resetting;
      up = 1'b0;
      dn = 1'b0;
    end

endmodule
