// ----------------------------------------------------------------------------
// vc_ref.sv: preset level of the filter
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module vc_ref (
  input  logic [5:0] preset,
  input  real        temp_c,
  output real        level
);
  import wimtoc_table::*;

  real centre, step;

  task automatic settle(real celsius);
    centre = value_at("v_c", 0, celsius);
    step   = value_at("preset_step_v", 0, celsius);
  endtask

  always begin
    settle(temp_c);
    @(temp_c);
  end

  assign level = centre + (real'(preset) - 16.0) * step;

endmodule
