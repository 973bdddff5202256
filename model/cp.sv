// ----------------------------------------------------------------------------
// cp.sv: charge pump as a signed current
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module cp (
  input  logic       up,
  input  logic       dn,
  input  logic [5:0] trim,
  input  logic       cp_en,
  input  real        vctrl,
  input  real        temp_c,
  output real        current
);
  import wimtoc_table::*;

  real step, mismatch, lowest, highest;

  task automatic settle(real celsius);
    step     = value_at("pump_step_a", 0, celsius);
    mismatch = value_at("pump_mismatch", 0, celsius);
    lowest  = value_at("vctrl_min_v", 0, celsius);
    highest = value_at("vctrl_max_v", 0, celsius);
  endtask

  always begin
    settle(temp_c);
    @(temp_c);
  end

  // The pump drives vctrl itself, so each side runs out of headroom on that node. UP
  // sources nothing above vctrl_max_v and DN sinks nothing below vctrl_min_v. The limit
  // is seen on the filter's updates, so vctrl can pass it by one 10 ps tick of current.
  wire sourcing = up && vctrl < highest;
  wire sinking  = dn && vctrl > lowest;

  // UP is stronger than DN by the measured mismatch, a fraction of their mean, so both
  // on through the PFD's reset overlap leave trim step mismatch on vctrl: the pump's
  // static offset, which the loop cancels with a phase error of -mismatch reset.
  assign current = cp_en ? trim * step * ((1.0 + mismatch / 2.0) * real'(sourcing)
                                          - (1.0 - mismatch / 2.0) * real'(sinking)) : 0.0;

endmodule
