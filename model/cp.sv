// ----------------------------------------------------------------------------
// cp.sv: charge pump as a signed current
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module cp (
  input  logic       up,
  input  logic       dn,
  input  logic [5:0] trim,
  input  logic       cp_en,
  output real        current
);
  import wimtoc_table::*;

  real step;

  initial step = table_value("pump_step_a");

  assign current = cp_en ? trim * step * (real'(up) - real'(dn)) : 0.0;

endmodule
