// ----------------------------------------------------------------------------
// model_smoke_tb.sv: known answers of the real-number core
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module model_smoke_tb;

  string check;

  // ---------------------------------------------------------------- core

  logic       ref_in = 1'b0;
  logic       ref_clk, fb_clk, d2, ck_out, dn;
  real        vctrl, frequency;
  logic [3:0] band    = 4'd8;
  logic [5:0] trim    = 6'd26;
  logic [2:0] mod     = 3'd3;
  logic [1:0] rsel    = 2'd0;
  logic       pre_en  = 1'b1;
  logic [5:0] preset  = 6'd16;
  logic       bias_en = 1'b1;
  logic       tune_en = 1'b1;
  logic       vco_en  = 1'b0;
  logic       div_en  = 1'b0;
  logic       pfd_en  = 1'b0;
  logic       cp_en   = 1'b0;
  logic       oe      = 1'b1;
  real        ceiling = 0.0;

  wimtoc_core core (.ref_in, .ref_clk, .fb_clk, .d2, .ck_out, .dn, .vctrl, .band, .trim, .mod, .rsel,
                    .pre_en, .preset, .bias_en, .tune_en, .vco_en, .div_en, .pfd_en, .cp_en, .oe,
                    .ceiling, .frequency);

  // ---------------------------------------------------------------- blocks alone

  logic pfd_ref = 1'b0, pfd_fb = 1'b0, pfd_en_alone = 1'b0;
  logic pfd_up, pfd_dn;
  pfd detector (.ref_clk(pfd_ref), .fb_clk(pfd_fb), .en(pfd_en_alone), .up(pfd_up), .dn(pfd_dn));

  real        filter_current = 0.0, filter_level = 0.30;
  logic [1:0] filter_rsel    = 2'd0;
  logic       filter_preset  = 1'b1;
  real        filter_vctrl, filter_c1top;
  lpf filter (.current(filter_current), .rsel(filter_rsel), .pre_en(filter_preset), .level(filter_level),
              .vctrl(filter_vctrl), .c1top(filter_c1top));

  logic source_run = 1'b0;
  real  source_period = 4e-9, source_delay = 1e-9;
  logic source_clk;
  ref_source source (.run(source_run), .period(source_period), .delay(source_delay), .ref_clk(source_clk));

  logic       pump_up = 1'b0, pump_dn = 1'b0, pump_en = 1'b1;
  real        pump_current;
  cp pump (.up(pump_up), .dn(pump_dn), .trim(6'd26), .cp_en(pump_en), .current(pump_current));

  // ---------------------------------------------------------------- ring edges

  int  ring_edges = 0;
  real last_ring_edge;
  always @(posedge core.vco_out) begin
    ring_edges++;
    last_ring_edge = $realtime;
  end

  // ---------------------------------------------------------------- checks

  task automatic ring_frequency;
    real first;
    int  start;
    #40000;
    vco_en = 1'b1;
    #5000;
    @(posedge core.vco_out);
    first = $realtime;
    start = ring_edges;
    repeat (200) @(posedge core.vco_out);
    $display("vctrl_v = %.6f", vctrl);
    $display("ring_hz = %.6e", (ring_edges - start) / (($realtime - first) * 1e-12));
    $display("frequency_hz = %.6e", frequency);
  endtask

  task automatic divider(input logic [2:0] code);
    real rise;
    int  edges;
    mod = code;
    #40000;
    vco_en = 1'b1;
    div_en = 1'b1;
    @(posedge fb_clk);
    rise = $realtime;
    $display("first_fb_edge = %0d", ring_edges);
    $display("first_fb_lag_ps = %.3f", rise - last_ring_edge);
    edges = ring_edges;
    @(posedge fb_clk);
    $display("ring_edges_per_fb = %0d", ring_edges - edges);
    edges = ring_edges;
    @(posedge fb_clk);
    $display("ring_edges_per_fb_next = %0d", ring_edges - edges);
  endtask

  task automatic pulse_widths(input real lag_ps);
    real start_up, start_dn, end_up, end_dn;
    pfd_en_alone = 1'b1;
    #1000;
    fork
      begin #(lag_ps < 0.0 ? -lag_ps : 0.0) pfd_ref = 1'b1; end
      begin #(lag_ps > 0.0 ? lag_ps : 0.0) pfd_fb = 1'b1; end
      @(posedge pfd_up) start_up = $realtime;
      @(posedge pfd_dn) start_dn = $realtime;
      @(negedge pfd_up) end_up = $realtime;
      @(negedge pfd_dn) end_dn = $realtime;
    join
    $display("up_ps = %.3f", end_up - start_up);
    $display("dn_ps = %.3f", end_dn - start_dn);
  endtask

  task automatic filter_step(input logic [1:0] code, input real amperes, input real picoseconds);
    filter_rsel = code;
    #20000;
    $display("start_vctrl_v = %.9f", filter_vctrl);
    $display("start_c1top_v = %.9f", filter_c1top);
    filter_preset  = 1'b0;
    #1000;
    filter_current = amperes;
    #(picoseconds);
    filter_current = 0.0;
    #0.001;
    $display("vctrl_v = %.9f", filter_vctrl);
    $display("c1top_v = %.9f", filter_c1top);
  endtask

  task automatic source_edges;
    source_run = 1'b1;
    repeat (3) begin
      @(posedge source_clk);
      $display("source_rise_ps = %.3f", $realtime);
    end
    @(negedge source_clk);
    source_delay = 1.1e-9;
    repeat (2) begin
      @(posedge source_clk);
      $display("source_rise_ps = %.3f", $realtime);
    end
  endtask

  task automatic pump_currents;
    #1 pump_up = 1'b1;
    #1 $display("up_a = %.6e", pump_current);
    pump_dn = 1'b1;
    #1 $display("both_a = %.6e", pump_current);
    pump_up = 1'b0;
    #1 $display("dn_a = %.6e", pump_current);
    pump_en = 1'b0;
    #1 $display("disabled_a = %.6e", pump_current);
  endtask

  task automatic output_gate(input logic enable);
    oe = enable;
    #40000;
    vco_en = 1'b1;
    fork : watch
      begin
        @(posedge ck_out);
        $display("first_ck_edge = %0d", ring_edges);
        disable watch;
      end
      begin
        repeat (50) @(posedge core.vco_out);
        $display("first_ck_edge = none");
        disable watch;
      end
    join
  endtask

  task automatic preset_level;
    preset = 6'd0;
    #40000;
    $display("low_v = %.6f", vctrl);
    preset = 6'd32;
    #40000;
    $display("high_v = %.6f", vctrl);
  endtask

  // Every check ends within 100 ns, and the filter's tick never lets the queue run dry
  initial begin
    #1000000;
    $fatal(1, "check %s did not finish", check);
  end

  initial begin
    if (!$value$plusargs("check=%s", check))
      $fatal(1, "no +check=NAME given");
    if      (check == "ring")      ring_frequency();
    else if (check == "divider8")  divider(3'd3);
    else if (check == "divider16") divider(3'd7);
    else if (check == "pfd_late")  pulse_widths(100.0);
    else if (check == "pfd_early") pulse_widths(-100.0);
    else if (check == "filter")    filter_step(2'd0, 10e-6, 2000.0);
    else if (check == "filter16")  filter_step(2'd3, -4e-6, 3000.0);
    else if (check == "source")    source_edges();
    else if (check == "preset")    preset_level();
    else if (check == "pump")      pump_currents();
    else if (check == "gate_open") output_gate(1'b1);
    else if (check == "gate_shut") output_gate(1'b0);
    else if (check != "table")     $fatal(1, "unknown check %s", check);
    $display("done = 1");
    $finish;
  end

endmodule
