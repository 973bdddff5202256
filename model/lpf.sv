// ----------------------------------------------------------------------------
// lpf.sv: series R-C loop filter with its ripple capacitor
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module lpf (
  input  real        current,
  input  logic [1:0] rsel,
  input  logic       pre_en,
  input  real        level,
  input  real        temp_c,
  output real        vctrl = 0.0,
  output real        c1top = 0.0
);
  import wimtoc_table::*;

  localparam real TICK = 10.0;       // ps

  real  preset_tau, C1, C2;
  real  r1 [0:3];
  real  held_current, held_level, held_r1;
  logic held_preset;
  real  since = 0.0;

  initial preset_tau = table_value("preset_tau_s");

  // ---------------------------------------------------------------- values at temperature

  // R1 by rsel, C1 and C2 as the lpf cell gives them at the corner, switches included
  task automatic settle(real celsius);
    for (int code = 0; code < 4; code++)
      r1[code] = value_at("r1_ohm", code, celsius);
    C1 = value_at("c1_f", 0, celsius);
    C2 = value_at("c2_f", 0, celsius);
  endtask

  // A new temperature takes effect on the charge held so far
  always begin
    settle(temp_c);
    capture();
    @(temp_c);
    advance();
  end

  function automatic real resistance(logic [1:0] code);
    return r1[code];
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

  // Both plates set at once, for a bench that starts the filter in a settled state, as
  // the loop bench's transistor run starts from the settling run's plates
  task automatic start_plates(real top, real bottom);
    advance();
    vctrl = top;
    c1top = bottom;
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
