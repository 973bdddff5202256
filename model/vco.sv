// ----------------------------------------------------------------------------
// vco.sv: ring oscillator on the band table
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module vco (
  input  real        vctrl,
  input  logic [3:0] band,
  input  logic       tune_en,
  input  logic       vco_en,
  input  real        ceiling,
  output logic       vco_out = 1'b0,
  output real        frequency = 0.0
);
  import wimtoc_table::*;

  localparam int POINTS = 5;
  localparam real LOWEST  = 0.20;
  localparam real HIGHEST = 0.50;

  real level [0:POINTS-1];
  real curve [0:16*POINTS-1];
  real restart_ps;

  // ---------------------------------------------------------------- table

  task automatic load;
    level[0] = LOWEST;
    level[1] = table_value("v_low");
    level[2] = table_value("v_c");
    level[3] = table_value("v_high");
    level[4] = HIGHEST;
    for (int code = 0; code < 16; code++) begin
      curve[code*POINTS + 0] = table_value("f_020", code);
      curve[code*POINTS + 1] = table_value("f_low", code);
      curve[code*POINTS + 2] = table_value("f_c",   code);
      curve[code*POINTS + 3] = table_value("f_high", code);
      curve[code*POINTS + 4] = table_value("f_050", code);
    end
    restart_ps = table_value("restart_s") * 1e12;
  endtask

  // ---------------------------------------------------------------- tuning curve

  function automatic real tuned(real v, int code);
    real held, f;
    int  segment;
    held = (v < LOWEST) ? LOWEST : (v > HIGHEST) ? HIGHEST : v;
    segment = 0;
    while (segment < POINTS - 2 && held > level[segment + 1])
      segment++;
    f = curve[code*POINTS + segment] + (curve[code*POINTS + segment + 1] - curve[code*POINTS + segment])
        * (held - level[segment]) / (level[segment + 1] - level[segment]);
    if (ceiling > 0.0 && f > ceiling)
      f = ceiling;
    return f;
  endfunction

  // ---------------------------------------------------------------- ring

  wire running = tune_en && vco_en;

  // The table is loaded by the ring's own process, so that an enable already high at
  // time zero still waits the restart latency.
  initial begin
    load();
    forever begin
      vco_out   = 1'b0;
      frequency = 0.0;
      wait (running);
      begin : oscillating
        #(restart_ps);
        forever begin
          frequency = tuned(vctrl, band);
          vco_out   = 1'b1;
          #(0.5e12 / frequency);
          frequency = tuned(vctrl, band);
          vco_out   = 1'b0;
          #(0.5e12 / frequency);
        end
      end
    end
  end

  always @(negedge running)
    disable oscillating;

endmodule
