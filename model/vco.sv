// ----------------------------------------------------------------------------
// vco.sv: ring oscillator on the band table
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module vco (
  input  real        vctrl,
  input  logic [3:0] band,
  input  logic       tune_en,
  input  logic       vco_en,
  input  logic       pre_en,
  input  real        temp_c,
  input  real        ring_scale,
  input  real        ceiling,
  output logic       vco_out = 1'b0,
  output real        frequency = 0.0
);
  import wimtoc_table::*;

  localparam int POINTS = CURVE_POINTS;

  // Each band keeps only the points that its table holds, ascending in vctrl
  int  points [0:15];
  int  source [0:16*POINTS-1];
  real level  [0:16*POINTS-1];
  real curve  [0:16*POINTS-1];
  real restart_ps;
  bit  loaded = 1'b0;

  // ---------------------------------------------------------------- table

  task automatic load;
    for (int code = 0; code < 16; code++) begin
      points[code] = 0;
      for (int point = 0; point < POINTS; point++)
        if (point_known(point, code)) begin
          source[code*POINTS + points[code]] = point;
          points[code]++;
        end
    end
  endtask

  // Restart latency on the band at temp_c: the model bench's table holds it for each N's
  // band at each temperature, the loop bench's for its one band and temperature
  function automatic real restart_latency_ps(int code, real celsius);
    if (has_value("restart_s", 0))
      return table_value("restart_s") * 1e12;
    return nearest_at("restart_s", code, celsius) * 1e12;
  endfunction

  task automatic settle(real celsius);
    int at;
    for (int code = 0; code < 16; code++)
      for (int i = 0; i < points[code]; i++) begin
        at        = code*POINTS + i;
        level[at] = point_level(source[at], celsius);
        curve[at] = point_frequency(source[at], code, celsius);
        if (i > 0 && level[at] <= level[at - 1])
          $fatal(1, "vco: band %0d's points do not ascend in vctrl at %g C", code, celsius);
      end
  endtask

  // ---------------------------------------------------------------- tuning curve

  // Beyond the outermost point the curve holds its end value. The fine gain falls off
  // below 0.30 V, so a slope carried past the last point would overstate the reach.
  function automatic int segment(real v, int code);
    int at = code*POINTS;
    while (at < code*POINTS + points[code] - 2 && v > level[at + 1])
      at++;
    return at;
  endfunction

  function automatic real tuned(real v, int code);
    int  at = segment(v, code);
    real f;
    if (points[code] < 2 || v <= level[at])
      f = curve[at];
    else if (v >= level[at + 1])
      f = curve[at + 1];
    else
      f = curve[at] + (curve[at + 1] - curve[at]) * (v - level[at]) / (level[at + 1] - level[at]);
    f = f * ring_scale;
    if (ceiling > 0.0 && f > ceiling)
      f = ceiling;
    return f;
  endfunction

  // Slope of the segment around v, zero where the curve is held
  function automatic real slope(real v, int code);
    int first = code*POINTS, last = first + points[code] - 1, at = segment(v, code);
    if (points[code] < 2 || v <= level[first] || v >= level[last])
      return 0.0;
    return ring_scale * (curve[at + 1] - curve[at]) / (level[at + 1] - level[at]);
  endfunction

  // ---------------------------------------------------------------- coverage

  // A band with f_c alone was never run across vctrl, so a released ring on it lies
  // outside the model. The testbench counts these with its own violations. A band with
  // no point at all has no frequency, and a ring run on it stops the simulation.
  int    uncovered = 0;
  string uncovered_message = "";

  always @(vco_en or pre_en or band or loaded)
    if (loaded && vco_en === 1'b1 && pre_en === 1'b0 && points[band] < 2) begin
      uncovered_message = $sformatf("ring released on band %0d, which has no tuning curve", band);
      $error("vco: %s", uncovered_message);
      uncovered++;
    end

  // ---------------------------------------------------------------- ring

  wire running = tune_en && vco_en;

  // The table is loaded by the ring's own process, so that an enable already high at
  // time zero still waits the restart latency.
  initial begin
    load();
    loaded = 1'b1;
    forever begin
      vco_out   = 1'b0;
      frequency = 0.0;
      wait (running);
      begin : oscillating
        restart_ps = restart_latency_ps(band, temp_c);
        #(restart_ps);
        forever begin
          if (points[band] == 0)
            $fatal(1, "vco: ring run on band %0d, which the table does not hold", band);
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

  // The curves are taken again at every change of temp_c, one made at time zero included
  always begin
    wait (loaded);
    settle(temp_c);
    @(temp_c);
  end

  always @(negedge running)
    disable oscillating;

endmodule
