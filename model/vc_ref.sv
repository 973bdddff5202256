// ----------------------------------------------------------------------------
// vc_ref.sv: preset level of the filter
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module vc_ref (
  input  logic [5:0] preset,
  output real        level
);
  import wimtoc_table::*;

  real centre, step;

  initial begin
    centre = table_value("v_c");
    step   = table_value("preset_step_v");
  end

  assign level = centre + (real'(preset) - 16.0) * step;

endmodule
