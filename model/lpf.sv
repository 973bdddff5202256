// ----------------------------------------------------------------------------
// lpf.sv: series R-C loop filter with its ripple capacitor
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module lpf (
  input  real        current,
  input  logic [1:0] rsel,
  input  logic       pre_en,
  input  real        level,
  output real        vctrl = 0.0,
  output real        c1top = 0.0
);
  import wimtoc_table::*;

  localparam real C1   = 20e-12;
  localparam real C2   = 0.4e-12;
  localparam real TICK = 10.0;       // ps

  real preset_tau;
  real  held_current, held_level, held_r1;
  logic held_preset;
  real  since = 0.0;

  initial preset_tau = table_value("preset_tau_s");

  function automatic real resistance(logic [1:0] code);
    case (code)
      2'd0:    return 5.23e3;
      2'd1:    return 5.84e3;
      2'd2:    return 6.40e3;
      default: return 7.39e3;
    endcase
  endfunction

  // ---------------------------------------------------------------- exact step

  // The current is constant since the last update. The charge on both plates rises
  // as I t, and the plate difference relaxes towards I R1 C1 / (C1 + C2) with
  // tau = R1 C1 C2 / (C1 + C2). The preset drives both plates towards its level.
  task automatic advance;
    real t, tau, difference, target, charge, decay;
    t = ($realtime - since) * 1e-12;
    since = $realtime;
    if (t <= 0.0)
      return;
    if (held_preset) begin
      decay = $exp(-t / preset_tau);
      vctrl = held_level + (vctrl - held_level) * decay;
      c1top = held_level + (c1top - held_level) * decay;
    end else begin
      tau        = held_r1 * C1 * C2 / (C1 + C2);
      target     = held_current * held_r1 * C1 / (C1 + C2);
      difference = target + (vctrl - c1top - target) * $exp(-t / tau);
      charge     = C1 * c1top + C2 * vctrl + held_current * t;
      c1top      = (charge - C2 * difference) / (C1 + C2);
      vctrl      = c1top + difference;
    end
  endtask

  // ---------------------------------------------------------------- updates

  task automatic capture;
    held_current = current;
    held_r1      = resistance(rsel);
    held_preset  = pre_en;
    held_level   = level;
  endtask

  // Inputs set by initialisers raise no event, so they are also taken at time zero
  initial capture();

  always @(current or rsel or pre_en or level) begin
    advance();
    capture();
  end

  always #(TICK)
    advance();

endmodule
