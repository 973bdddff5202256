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
  real        ring_scale = 1.0;
  real        temp_c = starting_temperature();

  function automatic real starting_temperature();
    real celsius;
    if (!$value$plusargs("temp_c=%f", celsius)) celsius = 25.0;
    return celsius;
  endfunction

  wimtoc_core core (.ref_in, .ref_clk, .fb_clk, .d2, .ck_out, .dn, .vctrl, .band, .trim, .mod, .rsel,
                    .pre_en, .preset, .bias_en, .tune_en, .vco_en, .div_en, .pfd_en, .cp_en, .oe,
                    .ceiling, .temp_c, .ring_scale, .frequency);

  // ---------------------------------------------------------------- blocks alone

  logic pfd_ref = 1'b0, pfd_fb = 1'b0, pfd_en_alone = 1'b0;
  logic pfd_up, pfd_dn;
  pfd detector (.ref_clk(pfd_ref), .fb_clk(pfd_fb), .en(pfd_en_alone), .up(pfd_up), .dn(pfd_dn));

  real        filter_current = 0.0, filter_level = 0.30;
  logic [1:0] filter_rsel    = 2'd0;
  logic       filter_preset  = 1'b1;
  real        filter_vctrl, filter_c1top;
  lpf filter (.current(filter_current), .rsel(filter_rsel), .pre_en(filter_preset), .level(filter_level),
              .temp_c, .vctrl(filter_vctrl), .c1top(filter_c1top));

  logic source_run = 1'b0;
  real  source_period = 4e-9, source_delay = 1e-9;
  logic source_clk;
  ref_source source (.run(source_run), .period(source_period), .delay(source_delay), .ref_clk(source_clk));

  logic       pump_up = 1'b0, pump_dn = 1'b0, pump_en = 1'b1;
  real        pump_current, pump_vctrl = 0.35;
  cp pump (.up(pump_up), .dn(pump_dn), .trim(6'd26), .cp_en(pump_en), .vctrl(pump_vctrl), .temp_c,
           .current(pump_current));

  logic       chain_up = 1'b0, chain_dn = 1'b0, chain_preset = 1'b1;
  real        chain_level = 0.45, chain_current, chain_vctrl, chain_c1top;
  cp  chain_pump   (.up(chain_up), .dn(chain_dn), .trim(6'd63), .cp_en(1'b1), .vctrl(chain_vctrl), .temp_c,
                    .current(chain_current));
  lpf chain_filter (.current(chain_current), .rsel(2'd0), .pre_en(chain_preset), .level(chain_level),
                    .temp_c, .vctrl(chain_vctrl), .c1top(chain_c1top));

  // ---------------------------------------------------------------- ring edges

  int  ring_edges = 0;
  real last_ring_edge;
  always @(posedge core.vco_out) begin
    ring_edges++;
    last_ring_edge = $realtime;
  end

  // ---------------------------------------------------------------- checks

  task automatic ring_count;
    real first;
    int  start;
    @(posedge core.vco_out);
    first = $realtime;
    start = ring_edges;
    repeat (200) @(posedge core.vco_out);
    $display("vctrl_v = %.6f", vctrl);
    $display("ring_hz = %.6e", (ring_edges - start) / (($realtime - first) * 1e-12));
    $display("frequency_hz = %.6e", frequency);
  endtask

  task automatic ring_frequency;
    #40000;
    vco_en = 1'b1;
    #5000;
    ring_count();
  endtask

  // Restart latency: from the enable to the ring's first rising edge
  task automatic restart_latency;
    real enabled;
    #40000;
    vco_en = 1'b1;
    enabled = $realtime;
    @(posedge core.vco_out);
    $display("restart_ps = %.3f", $realtime - enabled);
  endtask

  // The preset follows V_c, the ring its band curve and the pump its step when the
  // temperature moves
  task automatic temperature_step;
    ring_frequency();
    pump_up = 1'b1;
    #1 $display("up_a = %.6e", pump_current);
    temp_c = 100.0;
    #40000;
    ring_count();
    $display("up_a = %.6e", pump_current);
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
    pump_vctrl = pump.lowest - 0.01;
    #1 $display("dn_below_a = %.6e", pump_current);
    pump_dn = 1'b0;
    pump_up = 1'b1;
    #1 $display("up_below_a = %.6e", pump_current);
    pump_vctrl = pump.highest + 0.01;
    #1 $display("up_above_a = %.6e", pump_current);
    pump_up = 1'b0;
    pump_dn = 1'b1;
    #1 $display("dn_above_a = %.6e", pump_current);
    pump_en = 1'b0;
    #1 $display("disabled_a = %.6e", pump_current);
  endtask

  // Top trim held on for 20 ns from a preset 50 mV inside either limit. Without the
  // headroom, the 39 uA step across R1 would carry vctrl about 0.15 V past it. The limits
  // are read after time zero, once the pump has taken them from the table.
  task automatic pump_headroom;
    real most = 0.0, least = 1.0;
    #1;
    chain_level = chain_pump.highest - 0.05;
    #20000;
    chain_preset = 1'b0;
    chain_up     = 1'b1;
    repeat (2000) #10 if (chain_vctrl > most) most = chain_vctrl;
    chain_up = 1'b0;
    $display("up_most_v = %.6f", most);
    $display("up_limit_v = %.6f", chain_pump.highest);

    chain_level  = chain_pump.lowest + 0.05;
    chain_preset = 1'b1;
    #20000;
    chain_preset = 1'b0;
    chain_dn     = 1'b1;
    repeat (2000) #10 if (chain_vctrl < least) least = chain_vctrl;
    chain_dn = 1'b0;
    $display("dn_least_v = %.6f", least);
    $display("dn_limit_v = %.6f", chain_pump.lowest);
  endtask

  // A band given at f_c alone runs at f_c with the preset 16 steps low, and the model
  // must flag its release
  task automatic uncovered_band;
    preset = 6'd0;
    #40000;
    vco_en = 1'b1;
    #5000;
    $display("held_vctrl_v = %.6f", vctrl);
    $display("held_frequency_hz = %.6e", frequency);
    $display("uncovered_before = %0d", core.ring.uncovered);
    pre_en = 1'b0;
    #1000;
    $display("uncovered_after = %0d", core.ring.uncovered);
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
    else if (check == "warming")   temperature_step();
    else if (check == "restart")   restart_latency();
    else if (check == "divider8")  divider(3'd3);
    else if (check == "divider16") divider(3'd7);
    else if (check == "pfd_late")  pulse_widths(100.0);
    else if (check == "pfd_early") pulse_widths(-100.0);
    else if (check == "filter")    filter_step(2'd0, 10e-6, 2000.0);
    else if (check == "filter16")  filter_step(2'd3, -4e-6, 3000.0);
    else if (check == "source")    source_edges();
    else if (check == "preset")    preset_level();
    else if (check == "pump")      pump_currents();
    else if (check == "headroom")  pump_headroom();
    else if (check == "uncovered") uncovered_band();
    else if (check == "gate_open") output_gate(1'b1);
    else if (check == "gate_shut") output_gate(1'b0);
    else if (check != "table")     $fatal(1, "unknown check %s", check);
    $display("done = 1");
    $finish;
  end

endmodule
