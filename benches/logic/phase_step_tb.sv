// ----------------------------------------------------------------------------
// phase_step_tb.sv: the real-number core released from its preset onto a phase step
// ----------------------------------------------------------------------------
// The loop bench's own release, on the model: the core holds its calibrated codes, the
// preset holds the filter at k, the ring is stopped and the dividers and PFD are in
// clear. The reference edge E0 restarts the ring and runs the dividers; the falling
// reference edge after it lifts the preset and, in a closed run, turns the PFD and the
// pump on. Every reference edge from E1 on is delayed by step_ps. The bench prints each
// reference and divider edge, and the Python side pairs them as it pairs the
// transistor run's.
//
// Plusargs: table, temp_c, band, trim, preset, mod, rsel, ring_scale, step_ps,
// closed (0 holds the pump off and the preset on, as the loop bench's open release
// does), end_ns (after the release).
//
// With +held_vctrl and +held_c1top the bench is instead the two-run form's transistor
// run: the plates start at those levels with the preset off, the PFD and, in a closed
// run, the pump are on from the start, the ring starts ring_on_ns before release_ns,
// the dividers run from release_ns, and the reference's first rising edge comes at
// first_edge_ns with none before it (step_ps is then unused). E0 is the ring's start.

`timescale 1ps/1fs

module phase_step_tb;

  localparam real REF_PERIOD_PS = 4000.0;
  localparam real FIRST_EDGE_PS = 1000.0;

  // The preset settles the model's filter from zero with its measured time constant
  // (about 1.5 ns); fifty reference periods leave no trace of the start.
  localparam int  E0_INDEX      = 50;

  // ---------------------------------------------------------------- settings

  real        temp_c = setting_real("temp_c");
  real        ring_scale = setting_real("ring_scale");
  real        step_ps = setting_real("step_ps");
  real        end_ns = setting_real("end_ns");
  logic [3:0] band = 4'(setting_int("band", 0, 15));
  logic [5:0] trim = 6'(setting_int("trim", 1, 63));
  logic [5:0] preset = 6'(setting_int("preset", 0, 32));
  logic [2:0] mod = 3'(setting_int("mod", 3, 7));
  logic [1:0] rsel = 2'(setting_int("rsel", 0, 3));
  bit         closed = setting_int("closed", 0, 1) == 1;
  real        held_vctrl, held_c1top, ring_on_ns, release_ns, first_edge_ns;
  bit         held = $value$plusargs("held_vctrl=%f", held_vctrl);

  function automatic real setting_real(string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "phase_step_tb: no +%s given", name);
    return value;
  endfunction

  function automatic int setting_int(string name, int lowest, int highest);
    int value;
    if (!$value$plusargs({name, "=%d"}, value))
      $fatal(1, "phase_step_tb: no +%s given", name);
    if (value < lowest || value > highest)
      $fatal(1, "phase_step_tb: +%s=%0d is outside %0d to %0d", name, value, lowest, highest);
    return value;
  endfunction

  // ---------------------------------------------------------------- core

  logic ref_in  = 1'b0;
  logic pre_en  = 1'b1;
  logic vco_en  = 1'b0;
  logic div_en  = 1'b0;
  logic pfd_en  = 1'b0;
  logic cp_en   = 1'b0;
  wire  ref_clk, fb_clk, d2, ck_out, dn;
  real  vctrl, frequency;

  wimtoc_core core (
    .ref_in(ref_in), .ref_clk(ref_clk), .fb_clk(fb_clk), .d2(d2), .ck_out(ck_out), .dn(dn),
    .vctrl(vctrl), .band(band), .trim(trim), .mod(mod), .rsel(rsel),
    .pre_en(pre_en), .preset(preset), .bias_en(1'b1), .tune_en(1'b1), .vco_en(vco_en),
    .div_en(div_en), .pfd_en(pfd_en), .cp_en(cp_en), .oe(1'b1),
    .ceiling(0.0), .temp_c(temp_c), .ring_scale(ring_scale), .frequency(frequency));

  // ---------------------------------------------------------------- reference

  initial begin
    if (held) begin
      if (!$value$plusargs("held_c1top=%f", held_c1top) || !$value$plusargs("ring_on_ns=%f", ring_on_ns)
          || !$value$plusargs("release_ns=%f", release_ns) || !$value$plusargs("first_edge_ns=%f", first_edge_ns))
        $fatal(1, "phase_step_tb: a held run needs +held_c1top, +ring_on_ns, +release_ns and +first_edge_ns");
      if (!(ring_on_ns > 0.0 && ring_on_ns < release_ns && first_edge_ns > release_ns) || end_ns <= 0.0)
        $fatal(1, "phase_step_tb: a held run needs 0 < ring_on_ns < release_ns < first_edge_ns and end_ns > 0");
      for (int index = 0; ; index++) begin
        #(first_edge_ns * 1e3 + index * REF_PERIOD_PS - $realtime);
        ref_in = 1'b1;
        #(REF_PERIOD_PS / 2);
        ref_in = 1'b0;
      end
    end
    if (step_ps < -REF_PERIOD_PS / 4 || step_ps > REF_PERIOD_PS / 4)
      $fatal(1, "phase_step_tb: a step of %g ps is beyond a quarter period", step_ps);
    if (end_ns <= 0.0)
      $fatal(1, "phase_step_tb: end_ns must be positive");
    for (int index = 0; ; index++) begin
      #(FIRST_EDGE_PS + index * REF_PERIOD_PS + (index > E0_INDEX ? step_ps : 0.0) - $realtime);
      ref_in = 1'b1;
      #(REF_PERIOD_PS / 2);
      ref_in = 1'b0;
    end
  end

  // ---------------------------------------------------------------- release

  int  ref_edges = 0;
  real release_ps = -1.0;

  // ---------------------------------------------------------------- held start

  initial
    if (held) begin
      pre_en = 1'b0;
      pfd_en = 1'b1;
      cp_en  = closed;
      #1;
      core.filter.start_plates(held_vctrl, held_c1top);
      #((release_ns - ring_on_ns) * 1e3 - $realtime);
      vco_en = 1'b1;
      $display("E0 %0.4f", $realtime);
      #(release_ns * 1e3 - $realtime);
      div_en = 1'b1;
      release_ps = $realtime;
      $display("VCTRL_AT_RELEASE %0.6f", vctrl);
      $display("RING_HZ %0.6e", frequency);
      $display("RELEASE %0.4f", release_ps);
      #(end_ns * 1e3);
      $display("END %0.4f", $realtime);
      $finish;
    end

  always @(posedge ref_clk) begin
    ref_edges++;
    if (!held && ref_edges - 1 == E0_INDEX) begin
      vco_en = 1'b1;
      div_en = 1'b1;
      $display("E0 %0.4f", $realtime);
    end
    if (release_ps >= 0.0)
      $display("REF %0.4f", $realtime);
    if (!held && ref_edges - 1 == E0_INDEX + 1)
      $display("RING_HZ %0.6e", frequency);
  end

  always @(negedge ref_clk)
    if (!held && vco_en && release_ps < 0.0) begin
      release_ps = $realtime;
      $display("VCTRL_AT_RELEASE %0.6f", vctrl);
      $display("RELEASE %0.4f", release_ps);
      if (closed) begin
        pre_en = 1'b0;
        pfd_en = 1'b1;
        cp_en  = 1'b1;
      end
      #(end_ns * 1e3);
      $display("END %0.4f", $realtime);
      $finish;
    end

  always @(posedge fb_clk)
    $display("FB %0.4f", $realtime);

endmodule
