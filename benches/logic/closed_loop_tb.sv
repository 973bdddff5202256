// ----------------------------------------------------------------------------
// closed_loop_tb.sv: controller closed around the real-number core
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module closed_loop_tb;

  import wimtoc_table::*;

  // ---------------------------------------------------------------- constants

  localparam real REF_PERIOD_S   = 4.0e-9;
  localparam real REF_DELAY_S    = 0.37e-9;
  localparam real RESET_LOW_S    = 20e-9;
  localparam real COLD_LIMIT_S   = 2.5e-6;
  localparam real RELOCK_LIMIT_S = 0.6e-6;
  localparam real DEFAULT_END_S  = 12e-6;
  localparam real PI             = 3.141592653589793;
  localparam int  TARGET_DEFAULT = 1438;
  localparam int  LOR_CYCLES     = 8;
  localparam int  LOCK_WINDOWS   = 64;
  localparam int  HISTORY        = 128;
  localparam int  PRINTED        = 5;

  // Release and sixteen wrong 32-cycle windows fit in 1,000 reference cycles
  localparam int  UNREACHABLE_CYCLES = 1000;

  // A slipping loop must leave tracking within sixteen wrong windows of its first whole
  // count of slip, which can fall early in a window, and the read of the last one
  localparam int  WINDOW_CYCLES      = 32;
  localparam int  LEAVE_CYCLES       = 17 * WINDOW_CYCLES + 4;

  // The slowest calibration at a slow reference: bias, the search with its neighbour,
  // the three level counts and the divisions
  localparam int  CALIBRATION_CYCLES = 700;

  // A runt is a ck_out high pulse shorter than this fraction of the ring period
  localparam real RUNT_FRACTION  = 0.4;

  // A loop chasing a target it cannot reach runs vctrl into the pump's headroom, which
  // the table sets at or near the ends of the fine range (0.20 to 0.50 V). 50 mV past
  // either end is a rail.
  localparam real RAIL_LOW_V     = 0.15;
  localparam real RAIL_HIGH_V    = 0.55;

  // Temperature swing and the slow ring of the band move at wake
  localparam real COLD_END_C     = 0.0;
  localparam real HOT_END_C      = 100.0;
  localparam real MOVE_SHORTFALL = 0.25;
  localparam real MOVE_LIMIT_S   = 2.0e-6;

  // CONTROL words: bit0 recalibrate, bit1 band override, bit2 trim override, bit3 hold ck_oe.
  // A write with bit 0 set changes nothing else.
  localparam logic [7:0] RECALIBRATE   = 8'h01;
  localparam logic [7:0] BAND_FORCED   = 8'h0A;
  localparam logic [7:0] TRIM_FORCED   = 8'h0C;

  // ---------------------------------------------------------------- pins and core

  logic       rst_n;
  logic       standby = 1'b0;
  logic       oe      = 1'b1;
  logic [1:0] nsel    = 2'd0;
  logic       ref_run = 1'b1;
  real        ref_period = REF_PERIOD_S;
  real        ref_delay  = REF_DELAY_S;
  real        ceiling    = 0.0;
  real        watchdog_skew = 0.0;
  real        ring_scale = 1.0;

  // Set before any block reads it, so that the core starts at this temperature
  real        temp_c = starting_temperature();

  function automatic real starting_temperature();
    real celsius;
    if (!$value$plusargs("temp_c=%f", celsius)) celsius = 25.0;
    return celsius;
  endfunction

  logic [3:0] case_addr  = 4'd0;
  logic [7:0] case_wdata = 8'd0;
  logic       case_we    = 1'b0;
  logic       probing    = 1'b0;
  logic [3:0] probe_addr = 4'd0;

  wire  [3:0] reg_addr = probing ? probe_addr : case_addr;
  wire        reg_we   = case_we & ~probing;
  wire  [7:0] reg_wdata = case_wdata;
  wire  [7:0] reg_rdata;

  wire        ref_in, ref_clk, fb_clk, d2, ck_out, up, dn;
  logic       fb_late = 1'b0;
  wire  [3:0] band;
  wire  [5:0] trim;
  wire  [2:0] mod;
  wire  [1:0] rsel;
  wire  [5:0] preset;
  wire        pre_en, bias_en, tune_en, vco_en, div_en, pfd_en, cp_en, ck_oe, lock, lor;
  real        vctrl, frequency;

  ref_source source (.run(ref_run), .period(ref_period), .delay(ref_delay), .ref_clk(ref_in));

  wimtoc_core core (
    .ref_in(ref_in), .ref_clk(ref_clk), .fb_clk(fb_clk), .d2(d2), .ck_out(ck_out), .up(up), .dn(dn),
    .vctrl(vctrl), .band(band), .trim(trim), .mod(mod), .rsel(rsel),
    .pre_en(pre_en), .preset(preset), .bias_en(bias_en), .tune_en(tune_en), .vco_en(vco_en),
    .div_en(div_en), .pfd_en(pfd_en), .cp_en(cp_en), .oe(ck_oe),
    .ceiling(ceiling), .temp_c(temp_c), .ring_scale(ring_scale), .frequency(frequency));

  // fb_clk reaches only the watchdog inside the controller, so a skew on the controller's
  // input is a skew on the watchdog's clock alone, the PFD keeping its own edge
  always @(fb_clk) fb_late <= #(watchdog_skew * 1e12) fb_clk;

  wire fb_watchdog = watchdog_skew > 0.0 ? fb_late : fb_clk;

  wimtoc_ctrl ctrl (
    .ref_clk(ref_clk), .fb_clk(fb_watchdog), .d2(d2), .up(up), .dn(dn),
    .rst_n(rst_n), .standby(standby), .oe(oe), .nsel(nsel),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .band(band), .trim(trim), .mod(mod), .rsel(rsel),
    .pre_en(pre_en), .preset(preset),
    .bias_en(bias_en), .tune_en(tune_en), .vco_en(vco_en), .div_en(div_en),
    .pfd_en(pfd_en), .cp_en(cp_en),
    .ck_oe(ck_oe), .lock(lock), .lor(lor));

  // ---------------------------------------------------------------- table

  // The band points at the bench's temperature, read again by set_temperature
  real f_point [0:4][0:15];
  bit  f_known [0:4][0:15];
  real v_low, v_high, pump_step;

  task automatic read_table();
    v_low     = value_at("v_low", 0, temp_c);
    v_high    = value_at("v_high", 0, temp_c);
    pump_step = value_at("pump_step_a", 0, temp_c);
    for (int code = 0; code < 16; code++)
      for (int point = 0; point < 5; point++) begin
        f_known[point][code] = point_known(point, code);
        f_point[point][code] = f_known[point][code] ? point_frequency(point, code, temp_c) : 0.0;
      end
  endtask

  task automatic set_temperature(real celsius);
    temp_c = celsius;
    read_table();
  endtask

  function automatic real band_top(int code);
    real top = f_point[2][code];
    for (int point = 0; point < 5; point++)
      if (f_known[point][code] && f_point[point][code] > top) top = f_point[point][code];
    return top;
  endfunction

  function automatic real band_bottom(int code);
    real bottom = f_point[2][code];
    for (int point = 0; point < 5; point++)
      if (f_known[point][code] && f_point[point][code] < bottom) bottom = f_point[point][code];
    return bottom;
  endfunction

  // Band gain from the trim levels, the slope that the pump trim is measured against,
  // and none on a band that the table gives at f_c alone
  function automatic real kvco(int code);
    if (!f_known[1][code] || !f_known[3][code]) return 0.0;
    return ring_scale * (f_point[3][code] - f_point[1][code]) / (v_high - v_low);
  endfunction

  function automatic real r1_ohms(logic [1:0] select);
    return core.filter.resistance(select);
  endfunction

  function automatic int ratio(logic [2:0] modulus);
    return 2 * (int'(modulus) + 1);
  endfunction

  // ---------------------------------------------------------------- verdict

  string case_name;
  string reason = "";
  string first_violation = "";
  int    violations = 0;
  bit    finished = 1'b0;
  string notes[$];
  int    lock_rises = 0;
  int    lor_rises = 0;

  function automatic string at_time();
    return $sformatf("%0.4f us", $realtime / 1e6);
  endfunction

  task automatic violate(string what);
    violations++;
    if (violations == 1) begin
      first_violation = {what, " at ", at_time()};
      fail(first_violation);
    end
    if (violations <= PRINTED) $display("ASSERT %s at %s", what, at_time());
  endtask

  task automatic fail(string what);
    if (reason == "") reason = what;
  endtask

  task automatic note(string key, string value);
    notes.push_back({key, " ", value});
  endtask

  task automatic finish();
    if (finished) return;
    finished = 1'b1;
    if (reason == "" && violations > 0) reason = first_violation;
    note("LOCK_RISES", $sformatf("%0d", lock_rises));
    note("LOR_RISES", $sformatf("%0d", lor_rises));
    note("VIOLATIONS", $sformatf("%0d", violations));
    note_window_margin();
    note("END_US", $sformatf("%0.4f", $realtime / 1e6));
    foreach (notes[i]) $display("INFO %s", notes[i]);
    if (reason == "") $display("CASE %s PASS", case_name);
    else              $display("CASE %s FAIL %s", case_name, reason);
    $finish;
  endtask

  // ---------------------------------------------------------------- ring phase

  // Phase in ring cycles, integrated from the core's own frequency, which is held
  // constant between its updates.
  real phase = 0.0, phase_at = 0.0, f_now = 0.0;

  always @(frequency) begin
    phase    = phase + f_now * ($realtime - phase_at) * 1e-12;
    phase_at = $realtime;
    f_now    = frequency;
  end

  function automatic real phase_now();
    return phase + f_now * ($realtime - phase_at) * 1e-12;
  endfunction

  // ---------------------------------------------------------------- reference edges

  real edge_phase [0:HISTORY-1];
  int  ref_edges = 0;
  int  since_release = 0;
  real last_ref_rise = 0.0;
  real window_count, window_error;

  // Phase walk since the release, in VCO/2 counts against 16 N a window
  real release_phase = 0.0;
  real walk = 0.0, walk_at_window = 0.0;
  int  walk_windows = 0;
  real first_slip_at = -1.0;
  real anchor_walk = 0.0;

  function automatic real phase_walk();
    return (phase_now() - release_phase) / 2.0 - since_release * ratio(mod) / 2.0;
  endfunction

  function automatic real vco2_count(int back, int length);
    int last = ref_edges - 1 - back;
    return (edge_phase[last % HISTORY] - edge_phase[(last - length) % HISTORY]) / 2.0;
  endfunction

  always @(posedge ref_clk) begin
    edge_phase[ref_edges % HISTORY] = phase_now();
    ref_edges++;
    since_release++;
    last_ref_rise = $realtime;

    // Lock must never stand on a window read while the ring's VCO/2 count accumulated
    // from the release to that window's end is a whole count or more from its windows
    // times 16 N. The read comes three cycles after the end, so the check comes a cycle
    // after the read.
    walk = phase_walk();
    if (first_slip_at < 0.0 && (walk >= 1.0 || walk <= -1.0)) first_slip_at = $realtime;
    if (since_release > 0 && since_release % WINDOW_CYCLES == 0) begin
      walk_at_window = walk;
      walk_windows   = since_release / WINDOW_CYCLES;
    end
    // After a slip in tracking the controller re-anchors its sum on two exact windows,
    // and from that window's end the walk is counted from there: the bench takes the
    // re-anchor from the controller and checks everything after it the same way.
    if (ctrl.control.lock_read && ctrl.control.reanchor)
      anchor_walk = walk_at_window;
    if (lock === 1'b1 && since_release == walk_windows * WINDOW_CYCLES + 4 && walk_windows > 0
        && (walk_at_window - anchor_walk >= 1.0 || walk_at_window - anchor_walk <= -1.0))
      violate($sformatf("lock high with the phase since the release or re-anchor %0.2f VCO/2 counts off after %0d windows",
                        walk_at_window - anchor_walk, walk_windows));

    // Nor while its count over the last 32 cycles is a whole count or more from 16 N,
    // whatever the phase of the window ends.
    if (lock === 1'b1 && ref_edges > 33) begin
      window_count = vco2_count(0, 32);
      window_error = window_count - 16.0 * ratio(mod);
      if (window_error >= 1.0 || window_error <= -1.0)
        violate($sformatf("lock high with a VCO/2 count of %0.2f against %0d", window_count, 16 * ratio(mod)));
    end
  end

  // ---------------------------------------------------------------- edge counters

  int  fb_edges = 0, d2_edges = 0, ck_edges = 0, lock_falls = 0;
  real lock_rise_at = -1.0, lor_rise_at = -1.0;
  int  fb_at_lor = 0;

  real first_fb_at = -1.0;

  always @(posedge fb_clk) begin
    if (fb_edges == 0) first_fb_at = $realtime;
    fb_edges++;
  end
  always @(posedge d2)     d2_edges++;
  always @(posedge ck_out) ck_edges++;

  always @(posedge lor) begin
    lor_rise_at = $realtime;
    fb_at_lor   = fb_edges;
    lor_rises++;
  end

  // ---------------------------------------------------------------- release and lock

  always @(negedge pre_en or posedge vco_en) since_release = 0;

  // The ring is stopped at E0, so its phase there is the release's origin
  always @(posedge vco_en) begin
    release_phase  = phase_now();
    walk_windows   = 0;
    first_slip_at  = -1.0;
    anchor_walk    = 0.0;
  end

  // cp_en must be high whenever lock is high and lor low; the delay passes only a state
  // that holds for 1 ps, not the order of events within one time step
  wire #1 pump_off_in_lock = lock === 1'b1 && lor === 1'b0 && cp_en !== 1'b1;

  always @(posedge pump_off_in_lock) violate("cp_en low with lock high and lor low");

  always @(posedge lock) begin
    lock_rises++;
    lock_rise_at = $realtime;
    if (since_release < LOCK_WINDOWS)
      violate($sformatf("lock %0d reference cycles after the release", since_release));
  end

  real lock_fall_at = -1.0;
  always @(negedge lock) begin
    lock_falls++;
    lock_fall_at = $realtime;
  end

  // The core's own assertions count with the testbench's
  always @(core.ring.uncovered) violate(core.ring.uncovered_message);

  always @(posedge lock or posedge lor or posedge standby) begin
    #1;
    if (lock === 1'b1 && lor === 1'b1)     violate("lock high with lor");
    if (lock === 1'b1 && standby === 1'b1) violate("lock high in standby");
  end

  // ---------------------------------------------------------------- first pair

  // E1 is the first reference edge after the ring starts on E0 and F1 the first divider
  // edge. A start that leaves the preset holding vctrl is no release and gives no pair.
  real start_at = -1.0, e1_at = -1.0, f1_at = -1.0;
  real first_pairs [$];
  int  releases = 0;
  logic [3:0] released_band;

  always @(posedge vco_en) begin
    start_at = $realtime;
    e1_at    = -1.0;
    f1_at    = -1.0;
  end

  always @(posedge ref_clk)
    if (vco_en === 1'b1 && start_at >= 0.0 && e1_at < 0.0 && $realtime > start_at) begin
      e1_at = $realtime;
      take_pair();
    end

  always @(posedge fb_clk)
    if (start_at >= 0.0 && f1_at < 0.0) begin
      f1_at = $realtime;
      take_pair();
    end

  task automatic take_pair();
    if (e1_at >= 0.0 && f1_at >= 0.0 && pre_en === 1'b0)
      first_pairs.push_back(f1_at - e1_at);
  endtask

  // pre_en also falls with tune_en at standby, which is no release
  always @(negedge pre_en)
    if (tune_en === 1'b1) begin
      released_band = band;
      releases++;
    end

  task automatic note_pairs();
    string list = "";
    foreach (first_pairs[i]) list = {list, i == 0 ? "" : " ", $sformatf("%0.1f", first_pairs[i])};
    if (first_pairs.size() > 0) note("FIRST_PAIR_PS", list);
  endtask

  // ---------------------------------------------------------------- window timing

  // The window bits leave a reference-domain flip-flop a clock-to-out after ref_clk and
  // must stand a setup before the falling d2 edge that takes them, which the RTL's zero
  // delays do not show. Where the table gives the kit's figures at the corner, the bench
  // takes that sample itself and holds it on the counters' first stage.
  localparam logic [4:0] TRACK_STATE = 5'd7;    // sequencer's S_TRACK

  real        window_clock_to_out_ps = 0.0, window_setup_ps = 0.0, window_hold_ps = 0.0;
  bit         window_timed = 1'b0;
  logic [1:0] window_bits_seen = 2'b00, window_sample = 2'b00;
  real        bits_changed_at = -1.0, last_d2_fall = -1.0;
  real        window_margin_ps = 1.0e9;
  int         window_boundaries = 0;

  initial begin
    #0;
    if (has_value("window_clock_to_out_s") && has_value("window_setup_s") && has_value("window_hold_s")) begin
      window_clock_to_out_ps = table_value("window_clock_to_out_s") * 1e12;
      window_setup_ps        = table_value("window_setup_s") * 1e12;
      window_hold_ps         = table_value("window_hold_s") * 1e12;
      window_timed           = 1'b1;
      force ctrl.counters.first = window_sample;
    end
  end

  // the bits as the capture flip-flop's D pin sees them, a setup early
  always @(ctrl.window_run or ctrl.window_select)
    if (window_timed)
      window_bits_seen <= #(window_clock_to_out_ps + window_setup_ps) {ctrl.window_run, ctrl.window_select};

  always @(negedge d2 or negedge rst_n)
    if (!rst_n) window_sample <= 2'b00;
    else        window_sample <= window_bits_seen;

  // Margin of each boundary of a lock window: past the hold after the last falling d2
  // edge before the bits change, and to the setup before the one that takes them
  real prior_fall = -1.0;

  always @(ctrl.window_run or ctrl.window_select)
    if (window_timed && ctrl.state_code == TRACK_STATE && rst_n === 1'b1) begin
      bits_changed_at = $realtime + window_clock_to_out_ps;
      prior_fall      = last_d2_fall;
    end

  always @(negedge d2) begin
    if (bits_changed_at >= 0.0) begin
      if ($realtime <= bits_changed_at)
        prior_fall = $realtime;
      else begin
        window_margin_ps = min_real(window_margin_ps, $realtime - window_setup_ps - bits_changed_at);
        if (prior_fall >= 0.0)
          window_margin_ps = min_real(window_margin_ps, bits_changed_at - prior_fall - window_hold_ps);
        window_boundaries++;
        bits_changed_at = -1.0;
      end
    end
    last_d2_fall = $realtime;
  end

  function automatic real min_real(real a, real b);
    return a < b ? a : b;
  endfunction

  task automatic note_window_margin();
    if (window_timed && window_boundaries > 0)
      note("WINDOW_MARGIN_PS", $sformatf("%0.1f", window_margin_ps));
  endtask

  // ---------------------------------------------------------------- register probe

  // Register copies, read every reference cycle
  logic [7:0] status_q = 8'd0, band_q = 8'd0, trim_q = 8'd0, preset_q = 8'd0;
  logic [7:0] count_lo_q = 8'd0, count_hi_q = 8'd0, state_q = 8'd0, diff_q = 8'd0;
  bit         rail_check = 1'b0;
  bit         count_check = 1'b0;
  real        vctrl_low = 1.0, vctrl_high = -1.0;
  real        bandwidth_most = 0.0;

  // Codes held at standby entry
  bit         held = 1'b0;
  logic [3:0] held_band;
  logic [5:0] held_trim;
  logic [7:0] held_band_q, held_trim_q, held_preset_q;

  // Calibration counts read back and the bench's own count
  int  count_prior = -1;
  int  counts_compared = 0;
  bit  counts_seen [0:1023];
  int  count_mismatches = 0;

  task automatic read_registers();
    probing = 1'b1;
    probe_addr = 4'd8;  #1 status_q   = reg_rdata;
    probe_addr = 4'd9;  #1 band_q     = reg_rdata;
    probe_addr = 4'd10; #1 trim_q     = reg_rdata;
    probe_addr = 4'd11; #1 preset_q   = reg_rdata;
    probe_addr = 4'd12; #1 count_lo_q = reg_rdata;
    probe_addr = 4'd13; #1 count_hi_q = reg_rdata;
    probe_addr = 4'd14; #1 state_q    = reg_rdata;
    probe_addr = 4'd15; #1 diff_q     = reg_rdata;
    probing = 1'b0;
  endtask

  task automatic check_outputs();
    string unknown = "";
    if ((^{band, trim, mod, rsel, preset}) === 1'bx) unknown = {unknown, " codes"};
    if ((^{pre_en, bias_en, tune_en, vco_en, div_en, pfd_en, cp_en, ck_oe}) === 1'bx)
      unknown = {unknown, " enables"};
    if ((^{lock, lor}) === 1'bx) unknown = {unknown, " flags"};
    if ((^{status_q, band_q, trim_q, preset_q}) === 1'bx) unknown = {unknown, " status"};
    if ((^{count_lo_q, count_hi_q, state_q, diff_q}) === 1'bx) unknown = {unknown, " counts"};
    if (unknown != "") violate({"unknown controller output:", unknown});
  endtask

  // Applied trim against 1.5 times the code that the default target gives
  task automatic check_clamp();
    real clamp;
    if (status_q[3] !== 1'b1 || diff_q == 8'd0) return;
    clamp = 1.5 * $rtoi(real'(TARGET_DEFAULT) / diff_q + 0.5);
    if (trim > clamp)
      violate($sformatf("trim %0d above the clamp %0.1f (difference %0d)", trim, clamp, diff_q));
    if (trim_q > clamp)
      violate($sformatf("TRIM register %0d above the clamp %0.1f", trim_q, clamp));
  endtask

  // Third-order bandwidth of the applied trim and band (model/loop_response.sv, the
  // equations of model/loop_response.py), worked out again only when an input moves
  real  bandwidth_last = 0.0;
  real  bandwidth_inputs [0:6];
  bit   bandwidth_known = 1'b0;

  task automatic check_bandwidth();
    real bandwidth;
    real inputs [0:6];
    bit  moved;
    if (cp_en !== 1'b1) return;
    inputs[0] = trim * pump_step;
    inputs[1] = kvco(band);
    inputs[2] = r1_ohms(rsel);
    inputs[3] = core.filter.C1;
    inputs[4] = core.filter.C2;
    inputs[5] = ratio(mod);
    inputs[6] = 1.0 / ref_period;
    moved = !bandwidth_known;
    for (int i = 0; i < 7; i++)
      if (inputs[i] != bandwidth_inputs[i]) moved = 1'b1;
    if (moved) begin
      for (int i = 0; i < 7; i++) bandwidth_inputs[i] = inputs[i];
      bandwidth_known = 1'b1;
      bandwidth_last = loop_response::bandwidth(inputs[0], inputs[1], inputs[2], inputs[3], inputs[4],
                                                inputs[5], inputs[6]);
    end
    bandwidth = bandwidth_last;
    if (bandwidth > bandwidth_most) bandwidth_most = bandwidth;
    if (bandwidth > 0.1 / ref_period)
      violate($sformatf("bandwidth %0.2f MHz over fref/10 (trim %0d, band %0d)", bandwidth / 1e6, trim, band));
  endtask

  task automatic check_standby();
    if (!held || standby !== 1'b1) return;
    if (band !== held_band || trim !== held_trim || band_q !== held_band_q
        || trim_q !== held_trim_q || preset_q !== held_preset_q)
      violate($sformatf("codes moved in standby: band %0d trim %0d k+16 %0d from %0d %0d %0d",
                        band_q, trim_q, preset_q, held_band_q, held_trim_q, held_preset_q));
  endtask

  task automatic check_released();
    if (lock === 1'b1 && pre_en !== 1'b0) violate("lock high while the preset holds vctrl");
    if (lock === 1'b1 && vco_en !== 1'b1) violate("lock high with the ring stopped");
  endtask

  task automatic check_rail();
    if (pre_en !== 1'b0 || tune_en !== 1'b1) return;
    if (vctrl < vctrl_low)  vctrl_low  = vctrl;
    if (vctrl > vctrl_high) vctrl_high = vctrl;
    if (rail_check && (vctrl < RAIL_LOW_V || vctrl > RAIL_HIGH_V))
      violate($sformatf("vctrl at %0.3f V, driven to a rail", vctrl));
  endtask

  // A COUNT value must lie within the true counts of the 32- or 64-cycle windows that
  // can have given it; a misread ripple carry lands far outside.
  task automatic check_count();
    int  value = {count_hi_q[1:0], count_lo_q};
    bit  matched = 1'b0;
    if (value == count_prior) return;
    count_prior = value;
    if (!count_check || value == 0) return;
    for (int length = 32; length <= 64; length += 32) begin
      real least = 1e9, most = -1e9;
      if (ref_edges < length + 14) continue;
      for (int back = 0; back < 12; back++) begin
        real count = vco2_count(back, length);
        if (count < least) least = count;
        if (count > most)  most  = count;
      end
      if (value >= $floor(least) && value <= $ceil(most)) matched = 1'b1;
    end
    counts_compared++;
    counts_seen[value] = 1;
    if (!matched) begin
      count_mismatches++;
      violate($sformatf("COUNT reads %0d against the ring's own counts", value));
    end
  endtask

  task automatic probe();
    if (probing) return;
    read_registers();
    check_outputs();
    check_clamp();
    check_bandwidth();
    check_standby();
    check_released();
    check_rail();
    check_count();
  endtask

  always @(posedge ref_clk) begin
    #100;
    probe();
  end

  // Keep probing while the reference is stopped
  always begin
    #20000;
    if ($realtime - last_ref_rise > 20000.0) probe();
  end

  always @(posedge standby) begin
    held = (status_q[3] === 1'b1);
    held_band = band;
    held_trim = trim;
    held_band_q = band_q;
    held_trim_q = trim_q;
    held_preset_q = preset_q;
  end

  always @(negedge standby) begin
    probe();
    if (held && (band !== held_band || trim !== held_trim || band_q !== held_band_q
                 || trim_q !== held_trim_q || preset_q !== held_preset_q))
      violate("codes changed across standby");
    held = 1'b0;
  end

  // ---------------------------------------------------------------- case helpers

  real reset_at = 0.0;

  task automatic power_up(int select, real period);
    nsel       = select;
    ref_period = period;
    rst_n      = 1'b0;
    #(RESET_LOW_S * 1e12);
    rst_n    = 1'b1;
    reset_at = $realtime;
  endtask

  task automatic pulse_reset(real low_s);
    rst_n = 1'b0;
    #(low_s * 1e12);
    rst_n    = 1'b1;
    reset_at = $realtime;
  endtask

  // The register block leaves reset two reference cycles after rst_n
  task automatic reset_settled();
    repeat (4) @(posedge ref_clk);
  endtask

  task automatic write_register(logic [3:0] address, logic [7:0] data);
    @(negedge ref_clk);
    #200;
    case_addr  = address;
    case_wdata = data;
    case_we    = 1'b1;
    @(posedge ref_clk);
    #300;
    case_we = 1'b0;
  endtask

  task automatic wait_for(real seconds);
    #(seconds * 1e12);
  endtask

  // Lock time from a start point, or -1 when none came by the limit
  task automatic wait_lock(real from_ps, real limit_s, output real taken_s);
    while (lock !== 1'b1 && $realtime < from_ps + limit_s * 1e12)
      #1000;
    #1;
    if (lock !== 1'b1)              taken_s = -1.0;
    else if (lock_rise_at < from_ps) taken_s = 0.0;
    else                            taken_s = (lock_rise_at - from_ps) * 1e-12;
  endtask

  task automatic lock_or_fail(string what, real from_ps, real limit_s, output real taken_s);
    wait_lock(from_ps, limit_s, taken_s);
    if (taken_s < 0.0)
      fail($sformatf("no %s within %0.2f us (STATUS 0x%02h, STATE %0d)", what, limit_s * 1e6,
                     status_q, state_q));
  endtask

  // Lock within the limit, its time noted under figure, then held for hold_s
  task automatic lock_and_note(string what, real from_ps, real limit_s, string figure, real hold_s);
    real taken;
    lock_or_fail(what, from_ps, limit_s, taken);
    if (taken >= 0.0) begin
      note(figure, $sformatf("%0.4f", taken * 1e6));
      hold_lock(hold_s);
    end
  endtask

  task automatic hold_lock(real seconds);
    int falls = lock_falls;
    wait_for(seconds);
    if (lock_falls != falls || lock !== 1'b1)
      fail($sformatf("lock fell %0d times while held", lock_falls - falls));
  endtask

  task automatic never_lock(real seconds);
    int rises = lock_rises;
    wait_for(seconds);
    if (lock_rises != rises)
      fail($sformatf("lock rose %0d times", lock_rises - rises));
  endtask

  task automatic note_codes();
    note("BAND", $sformatf("%0d", band_q));
    note("TRIM", $sformatf("%0d", trim_q));
    note("K", $sformatf("%0d", int'(preset_q) - 16));
    note("DIFF", $sformatf("%0d", diff_q));
    note("STATUS", $sformatf("0x%02h", status_q));
    note("STATE", $sformatf("%0d", state_q));
    note("VCTRL_V", $sformatf("%0.4f", vctrl));
    if (bandwidth_most > 0.0)
      note("BANDWIDTH_MHZ", $sformatf("%0.2f", bandwidth_most / 1e6));
    if (vctrl_high >= vctrl_low)
      note("VCTRL_RANGE_V", $sformatf("%0.4f %0.4f", vctrl_low, vctrl_high));
  endtask

  // One LOOP note at each lock: a label, then name and value pairs of the temperature,
  // N, the applied band and trim, DIFF, rsel, vctrl, the slope of the ring's curve at
  // vctrl (Hz/V), the pump current (trim times its step), R1, C1, C2 and fref
  task automatic note_loop(string label);
    note("LOOP", $sformatf({"%s TEMP_C %0.1f RATIO %0d BAND %0d TRIM %0d DIFF %0d RSEL %0d VCTRL_V %0.4f",
                            " KVCO_HZ_PER_V %0.4e ICP_A %0.4e R1_OHM %0.1f C1_F %0.4e C2_F %0.4e FREF_HZ %0.4e"},
                           label, temp_c, ratio(mod), band, trim, diff_q, rsel, vctrl,
                           core.ring.slope(vctrl, band), trim * pump_step, r1_ohms(rsel),
                           core.filter.C1, core.filter.C2, 1.0 / ref_period));
  endtask

  // ---------------------------------------------------------------- cases

  task automatic cold_start(int select);
    real taken;
    power_up(select, REF_PERIOD_S);
    lock_or_fail("lock", reset_at, COLD_LIMIT_S, taken);
    if (taken >= 0.0) begin
      note("LOCK_TIME_US", $sformatf("%0.4f", taken * 1e6));
      note_loop("cold");
      hold_lock(0.5e-6);
    end
    note_codes();
  endtask

  // Calibration must fail, lock never rise and vctrl stay off the rails
  task automatic unreachable(int select, real period);
    rail_check = 1'b1;
    power_up(select, period);
    note("FREF_MHZ", $sformatf("%0.3f", 1e-6 / period));
    note("TARGET_GHZ", $sformatf("%0.4f", (select == 3 ? 16 : 8 + 2 * select) / period / 1e9));
    never_lock(period * UNREACHABLE_CYCLES > 4.0e-6 ? period * UNREACHABLE_CYCLES : 4.0e-6);
    if (status_q[2] !== 1'b1) fail("no calibration failure flagged");
    note_codes();
  endtask

  // Stop the reference 1 ns after a rising edge and wait for the edge that was due
  task automatic halt_reference(real period_s, output real due, output int fb_at_due);
    @(posedge ref_in);
    #1000;
    ref_run = 1'b0;
    due = last_ref_rise + period_s * 1e12;
    #(due - $realtime);
    fb_at_due = fb_edges;
  endtask

  task automatic reference_lost();
    real taken, due;
    int  fb_at_due;
    power_up(0, REF_PERIOD_S);
    lock_or_fail("lock", reset_at, COLD_LIMIT_S, taken);
    if (taken < 0.0) return;
    wait_for(0.2e-6);

    halt_reference(ref_period, due, fb_at_due);
    wait_for(0.3e-6);
    if (lor_rise_at < due) begin
      fail("lor never rose");
      return;
    end
    note("LOR_FB_CYCLES", $sformatf("%0d", fb_at_lor - fb_at_due));
    note("LOR_TIMES_US", $sformatf("edge due %0.4f, lor %0.4f", due / 1e6, lor_rise_at / 1e6));
    if (fb_at_lor - fb_at_due > LOR_CYCLES)
      fail($sformatf("lor rose %0d fb_clk cycles after the lost edge", fb_at_lor - fb_at_due));
    if (lock !== 1'b0) fail("lock high with the reference lost");

    ref_run = 1'b1;
    begin
      real back = $realtime;
      lock_or_fail("relock after the reference returned", back, COLD_LIMIT_S, taken);
      if (taken >= 0.0) note("RELOCK_TIME_US", $sformatf("%0.4f", taken * 1e6));
      if (lor !== 1'b0) fail("lor still high after the reference returned");
    end
    hold_lock(0.2e-6);
    note_codes();
  endtask

  task automatic no_reference();
    int  fb_before, d2_before;
    ref_run = 1'b0;
    power_up(0, REF_PERIOD_S);
    wait_for(0.1e-6);
    if (fb_edges == 0) begin
      fail("fb_clk never ran without a reference");
      return;
    end
    while (lor !== 1'b1 && $realtime < reset_at + 0.5e6)
      #1000;
    if (lor !== 1'b1) fail("lor never rose");
    else begin
      note("LOR_FB_CYCLES", $sformatf("%0d", fb_at_lor));
      note("LOR_TIMES_US", $sformatf("first fb_clk %0.4f, lor %0.4f", first_fb_at / 1e6, lor_rise_at / 1e6));
      if (fb_at_lor > LOR_CYCLES)
        fail($sformatf("lor rose %0d fb_clk cycles after the ring started", fb_at_lor));
    end
    fb_before = fb_edges;
    d2_before = d2_edges;
    wait_for(0.5e-6);
    note("FB_EDGES", $sformatf("%0d", fb_edges - fb_before));
    note("D2_EDGES", $sformatf("%0d", d2_edges - d2_before));
    note("CK_OUT_EDGES", $sformatf("%0d", ck_edges));
    if (fb_edges == fb_before) fail("fb_clk stopped");
    if (d2_edges == d2_before) fail("the ring stopped");
    if (lock_rises != 0) fail("lock rose without a reference");
    note_codes();
  endtask

  task automatic standby_cycle(int select, bit stop_reference, real asleep_s);
    real taken, wake_at;
    int  rises;
    power_up(select, REF_PERIOD_S);
    lock_or_fail("lock", reset_at, COLD_LIMIT_S, taken);
    if (taken < 0.0) return;
    wait_for(0.2e-6);

    @(posedge ref_in);
    standby = 1'b1;
    if (stop_reference) ref_run = 1'b0;
    rises = lock_rises;
    wait_for(asleep_s);
    if (stop_reference) begin
      ref_run = 1'b1;
      wait_for(20e-9);
    end
    if (lock_rises != rises || lock !== 1'b0) fail("lock rose in standby");

    standby = 1'b0;
    wake_at = $realtime;
    lock_and_note("relock after wake", wake_at, RELOCK_LIMIT_S, "RELOCK_TIME_US", 0.2e-6);
    note_codes();
  endtask

  // Standby while a lock window is open, so the first window after wake straddles it
  task automatic standby_open_window();
    real wake_at;
    power_up(0, REF_PERIOD_S);
    while (!(status_q[3] === 1'b1 && pre_en === 1'b0) && $realtime < reset_at + COLD_LIMIT_S * 1e12)
      @(posedge ref_clk);
    if (pre_en !== 1'b0) begin
      fail("no release after calibration");
      return;
    end
    wait (since_release >= 40);
    note("STANDBY_AFTER_RELEASE_CYCLES", $sformatf("%0d", since_release));
    standby = 1'b1;
    wait_for(0.2e-6);
    standby = 1'b0;
    wake_at = $realtime;
    lock_and_note("relock after wake", wake_at, RELOCK_LIMIT_S, "RELOCK_TIME_US", 0.2e-6);
    note_codes();
  endtask

  // Override a band whose top lies the given fraction below the N = 16 target
  task automatic band_short(real fraction);
    int  code = 0;
    real wanted = 4.0e9 * (1.0 - fraction), gap, best = 1e30, period;
    for (int candidate = 0; candidate < 16; candidate++) begin
      gap = band_top(candidate) - wanted;
      if (gap < 0) gap = -gap;
      if (gap < best) begin
        best = gap;
        code = candidate;
      end
    end
    period = 16.0 * (1.0 - fraction) / band_top(code);
    note("BAND_FORCED", $sformatf("%0d", code));
    note("BAND_TOP_GHZ", $sformatf("%0.4f", band_top(code) / 1e9));
    note("TARGET_GHZ", $sformatf("%0.4f", 16.0 / period / 1e9));
    power_up(3, period);
    reset_settled();
    write_register(4'd1, code);
    write_register(4'd0, BAND_FORCED);
    write_register(4'd0, RECALIBRATE);
    never_lock(4.0e-6);
    note_codes();
  endtask

  // With the ceiling in place from the start calibration sees that the target is out of
  // reach; applied at the release instead, only the lock windows stand between the loop and
  // a false lock.
  task automatic ring_short(real fraction, bit at_release);
    real limit = 8.0 / REF_PERIOD_S * (1.0 - fraction);
    note("CEILING_GHZ", $sformatf("%0.4f", limit / 1e9));
    if (!at_release) ceiling = limit;
    power_up(0, REF_PERIOD_S);
    if (at_release) begin
      while (!(status_q[3] === 1'b1 && pre_en === 1'b0) && $realtime < reset_at + COLD_LIMIT_S * 1e12)
        @(posedge ref_clk);
      if (pre_en !== 1'b0) begin
        fail("no release after calibration");
        return;
      end
      ceiling = limit;
    end
    never_lock(4.0e-6);
    note_codes();
  endtask

  task automatic doubled_target();
    real taken, from;
    power_up(0, REF_PERIOD_S);
    reset_settled();
    write_register(4'd3, 8'hDA);
    write_register(4'd4, 8'h10);
    write_register(4'd0, RECALIBRATE);
    from = $realtime;
    lock_and_note("lock", from, COLD_LIMIT_S, "LOCK_TIME_US", 0.3e-6);
    if (status_q[3] !== 1'b1) fail("codes never calibrated");
    note("CLAMP", $sformatf("%0.1f", 1.5 * $rtoi(real'(TARGET_DEFAULT) / diff_q + 0.5)));
    note_codes();
  endtask

  // A trim override of 63 while locked at N = 8, where the clamp binds: the sequencer
  // applies its ceiling, and the invariants' fref/10 check sees the clamped loop
  task automatic trim_forced();
    real taken;
    int  ceiling;
    power_up(0, REF_PERIOD_S);
    lock_or_fail("lock", reset_at, COLD_LIMIT_S, taken);
    if (taken < 0.0) return;
    note("TRIM_CALIBRATED", $sformatf("%0d", trim_q));
    write_register(4'd2, 8'd63);
    write_register(4'd0, TRIM_FORCED);
    wait_for(0.6e-6);
    // The sequencer's ceiling: the default code plus half of it, rounded down, at most 63
    ceiling = $rtoi(real'(TARGET_DEFAULT) / diff_q + 0.5);
    ceiling = ceiling + ceiling / 2;
    note("CLAMP", $sformatf("%0.1f", 1.5 * $rtoi(real'(TARGET_DEFAULT) / diff_q + 0.5)));
    note("TRIM_APPLIED", $sformatf("%0d", trim_q));
    if (ceiling >= 63) fail($sformatf("the clamp %0d does not bind below the override of 63", ceiling));
    else if (trim_q == 8'd63) fail("trim override of 63 applied unclamped");
    else if (trim_q != ceiling) fail($sformatf("trim %0d applied, not the clamp %0d", trim_q, ceiling));
    note_codes();
  endtask

  task automatic ratio_change();
    real taken, changed;
    int  edges;
    power_up(0, REF_PERIOD_S);
    lock_or_fail("lock", reset_at, COLD_LIMIT_S, taken);
    if (taken < 0.0) return;
    wait_for(0.1e-6);
    #1300;
    nsel = 2'd3;
    changed = $realtime;
    edges = ref_edges;
    while (lock === 1'b1 && ref_edges - edges < 4) @(posedge ref_clk or negedge lock);
    if (lock !== 1'b0) fail("lock still high after the change of nsel");
    note("LOCK_FALL_CYCLES", $sformatf("%0d", ref_edges - edges));
    lock_or_fail("relock at N = 16", changed, COLD_LIMIT_S, taken);
    if (taken >= 0.0) begin
      note("RELOCK_TIME_US", $sformatf("%0.4f", taken * 1e6));
      if (mod !== 3'd7) fail($sformatf("mod %0d after the change to N = 16", mod));
      hold_lock(0.3e-6);
    end
    note_codes();
  endtask

  task automatic reset_midway();
    power_up(0, REF_PERIOD_S);
    wait_for(0.5e-6);
    note("STATE_AT_RESET", $sformatf("%0d", state_q));
    pulse_reset(40e-9);
    lock_and_note("lock after the second reset", reset_at, COLD_LIMIT_S, "LOCK_TIME_US", 0.3e-6);
    note_codes();
  endtask

  task automatic standby_midway();
    real wake_at;
    power_up(0, REF_PERIOD_S);
    wait_for(0.5e-6);
    note("STATE_AT_STANDBY", $sformatf("%0d", state_q));
    standby = 1'b1;
    wait_for(0.2e-6);
    standby = 1'b0;
    wake_at = $realtime;
    lock_and_note("lock after wake", wake_at, COLD_LIMIT_S, "LOCK_TIME_US", 0.3e-6);
    note_codes();
  endtask

  // After each release the ring is held by the ceiling at `count` a 32-cycle window, 0.3 %
  // below 16 N, so the loop's windows read on both sides of a carry. The ceiling is applied
  // only after the release because calibration rightly fails on a target above it. Each
  // phase restarts from reset with the reference moved.
  task automatic carry(int select, real count);
    real delays [4] = '{0.37e-9, 1.41e-9, 2.29e-9, 3.13e-9};
    count_check = 1'b1;
    nsel = select;
    note("CEILING_GHZ", $sformatf("%0.5f", count / (16.0 * REF_PERIOD_S) / 1e9));
    foreach (delays[i]) begin
      ceiling   = 0.0;
      ref_delay = delays[i];
      pulse_reset(RESET_LOW_S);
      while (!(status_q[3] === 1'b1 && pre_en === 1'b0) && $realtime < reset_at + COLD_LIMIT_S * 1e12)
        @(posedge ref_clk);
      if (pre_en !== 1'b0) begin
        fail($sformatf("no release in phase %0d", i));
        return;
      end
      ceiling = count / (16.0 * REF_PERIOD_S);
      wait_for(0.7e-6);
    end
  endtask

  task automatic carry_verdict(int below, int above);
    string seen = "";
    foreach (counts_seen[value]) if (counts_seen[value]) seen = {seen, $sformatf(" %0d", value)};
    note("COUNTS_COMPARED", $sformatf("%0d", counts_compared));
    note("COUNTS_SEEN", seen);
    note("COUNT_MISMATCHES", $sformatf("%0d", count_mismatches));
    if (!counts_seen[below] || !counts_seen[above])
      fail($sformatf("the %0d to %0d carry was not read on both sides", below, above));
  endtask

  // ---------------------------------------------------------------- slipping loop

  // Wait for the release of a cold calibration, true when it came
  task automatic wait_release(string what);
    while (!(status_q[3] === 1'b1 && pre_en === 1'b0) && $realtime < reset_at + COLD_LIMIT_S * 1e12)
      @(posedge ref_clk);
    if (pre_en !== 1'b0) fail({"no release ", what});
  endtask

  // The ring is held the given fraction below 16 N a window from the release, so the
  // phase walks less than a count a window. Lock must never rise, and the loop must
  // leave tracking within sixteen windows of its first whole count of slip and end in
  // calibration failure, the next calibration seeing the ceiling from its start.
  task automatic ring_slip(int select, real fraction);
    real limit, released_at, left_at = -1.0, slip_at;
    limit = 8.0 / REF_PERIOD_S * (1.0 - fraction) * ratio_of(select) / 8.0;
    note("CEILING_GHZ", $sformatf("%0.5f", limit / 1e9));
    note("SLIP_PER_WINDOW", $sformatf("%0.3f", fraction * 16.0 * ratio_of(select)));
    power_up(select, REF_PERIOD_S);
    wait_release("after calibration");
    if (pre_en !== 1'b0) return;
    released_at = $realtime;
    ceiling = limit;

    while (pre_en === 1'b0 && $realtime < released_at + 2.0 * LEAVE_CYCLES * REF_PERIOD_S * 1e12)
      @(posedge ref_clk);
    slip_at = first_slip_at;
    if (pre_en === 1'b0) fail("still tracking");
    else left_at = $realtime;
    if (slip_at < 0.0) fail("no whole count of slip before tracking ended");
    else begin
      note("SLIP_US", $sformatf("%0.4f after the release", (slip_at - released_at) / 1e6));
      if (left_at >= 0.0) begin
        note("LEFT_TRACKING_CYCLES", $sformatf("%0d after the slip", $rtoi((left_at - slip_at) / (REF_PERIOD_S * 1e12))));
        if (left_at - slip_at > LEAVE_CYCLES * REF_PERIOD_S * 1e12)
          fail($sformatf("tracking ended %0.4f us after the first slip", (left_at - slip_at) / 1e6));
      end
    end

    while (status_q[2] !== 1'b1 && $realtime < released_at + (LEAVE_CYCLES * REF_PERIOD_S + COLD_LIMIT_S) * 1e12)
      @(posedge ref_clk);
    if (status_q[2] !== 1'b1) fail("no calibration failure flagged");
    else note("FAIL_US", $sformatf("%0.4f after the release", ($realtime - released_at) / 1e6));
    if (lock_rises != 0) fail($sformatf("lock rose %0d times", lock_rises));
    note_codes();
  endtask

  // ---------------------------------------------------------------- hits while locked

  int calibrations = 0;
  bit searching    = 1'b0;
  always @(posedge ref_clk) begin
    if (state_q == 8'd1 && !searching) calibrations++;
    searching = state_q == 8'd1;
  end

  localparam int HIT_GAP = 0, HIT_JUMP = 1, HIT_STEP = 2;

  // The phase check's own cases ask for lock to fall within three reference periods of
  // the hit and for no runt on ck_out through the relock, or, for a hit that leaves the
  // reference inside its d2 cell, for lock kept
  localparam real HIT_CLEAR_S = 3 * REF_PERIOD_S;
  bit hit_must_clear = 1'b0;
  bit hit_must_keep  = 1'b0;

  // ck_out through a relock: its longest pause and its shortest high pulse from the hit on
  real relock_rise_at = -1.0, relock_pause = 0.0, relock_shortest = 1e9;
  bit  watch_relock = 1'b0;

  always @(posedge ck_out) begin
    if (watch_relock && relock_rise_at >= 0.0 && $realtime - relock_rise_at > relock_pause)
      relock_pause = $realtime - relock_rise_at;
    relock_rise_at = $realtime;
  end

  always @(negedge ck_out)
    if (watch_relock && relock_rise_at >= 0.0 && $realtime - relock_rise_at < relock_shortest)
      relock_shortest = $realtime - relock_rise_at;

  // A hit while locked at the ratio of select: a reference gap of size seconds on the
  // same grid, a jump of its phase by size seconds, or a step of its frequency by size
  // (relative) from a source that keeps its phase. Lock may fall, and must come back
  // from the stored codes within the relock limit with no new calibration and its band
  // and trim kept; the standing checks keep lock low while a count is wrong.
  task automatic locked_hit(int select, int kind, real size);
    real taken, hit_at, back_at, vco_period;
    int  searches, falls;
    logic [7:0] band_before, trim_before;
    power_up(select, REF_PERIOD_S);
    lock_or_fail("lock", reset_at, COLD_LIMIT_S, taken);
    if (taken < 0.0) return;
    wait_for(0.5e-6);
    @(posedge ref_in);
    #1000;
    band_before = band_q;
    trim_before = trim_q;
    searches = calibrations;
    falls  = lock_falls;
    vco_period = 1e12 / frequency;
    relock_pause = 0.0;
    relock_shortest = 1e9;
    watch_relock = 1'b1;
    hit_at = $realtime;
    case (kind)
      HIT_GAP:  begin
                  ref_run = 1'b0;
                  #(size * 1e12);
                  ref_run = 1'b1;
                end
      HIT_JUMP: ref_delay = ref_delay + size;
      default:  begin
                  ref_delay  = last_ref_rise * 1e-12;
                  ref_period = ref_period * (1.0 + size);
                end
    endcase
    if (hit_must_clear) begin
      wait_for(HIT_CLEAR_S);
      if (lock_falls == falls)
        fail($sformatf("lock still high %0.1f ns after the hit", HIT_CLEAR_S * 1e9));
      wait_for(0.1e-6 - HIT_CLEAR_S);
    end else begin
      wait_for(0.1e-6);
    end
    while (lock !== 1'b1 && $realtime < hit_at + RELOCK_LIMIT_S * 1e12 * 2.0)
      #1000;
    if (lock_falls == falls) note("LOCK_KEPT", "1");
    else begin
      note("LOCK_FALL_NS", $sformatf("%0.1f after the hit", (lock_fall_at - hit_at) / 1e3));
      if (hit_must_keep) fail("lock fell after a hit inside the d2 cell");
      if (lock !== 1'b1) fail($sformatf("no relock within %0.2f us of the hit", 2.0 * RELOCK_LIMIT_S * 1e6));
      else begin
        back_at = lock_rise_at;
        note("RELOCK_TIME_US", $sformatf("%0.4f", (back_at - hit_at) / 1e6));
        if (back_at - hit_at > RELOCK_LIMIT_S * 1e12)
          fail($sformatf("relock %0.4f us after the hit, over %0.2f us", (back_at - hit_at) / 1e6, RELOCK_LIMIT_S * 1e6));
      end
    end
    if (calibrations != searches) fail($sformatf("%0d new calibrations after the hit", calibrations - searches));
    if (band_q !== band_before || trim_q !== trim_before)
      fail($sformatf("codes moved: band %0d trim %0d from %0d %0d", band_q, trim_q, band_before, trim_before));
    if (lock === 1'b1) hold_lock(0.3e-6);
    watch_relock = 1'b0;
    note("CK_OUT_PAUSE_US", $sformatf("%0.4f", relock_pause / 1e6));
    note("CK_OUT_SHORTEST_PS", $sformatf("%0.1f of %0.1f", relock_shortest, vco_period));
    if (hit_must_clear && relock_shortest < RUNT_FRACTION * vco_period)
      fail($sformatf("a %0.1f ps runt on ck_out through the relock", relock_shortest));
    note_codes();
  endtask

  // ---------------------------------------------------------------- steady lock

  localparam real STEADY_S  = 2.0e-6;
  localparam real SLOW_STEP = -0.002;

  // Widest PFD pulses while locked, and phase hits raised with lock high
  real up_rise_at = 0.0, dn_rise_at = 0.0, widest_up = 0.0, widest_dn = 0.0;
  int  locked_hits = 0;

  always @(posedge up) up_rise_at = $realtime;
  always @(posedge dn) dn_rise_at = $realtime;
  always @(negedge up) if (lock === 1'b1 && $realtime - up_rise_at > widest_up) widest_up = $realtime - up_rise_at;
  always @(negedge dn) if (lock === 1'b1 && $realtime - dn_rise_at > widest_dn) widest_dn = $realtime - dn_rise_at;
  always @(posedge ctrl.hit) if (lock === 1'b1) locked_hits++;

  task automatic note_widest(string when);
    note({"WIDEST_PULSES_PS_", when}, $sformatf("up %0.1f dn %0.1f", widest_up, widest_dn));
    widest_up = 0.0;
    widest_dn = 0.0;
  endtask

  // Lock held for STEADY_S, then through a step of the reference period by SLOW_STEP from
  // a source that keeps its phase, and STEADY_S more: lock must never fall
  task automatic steady_lock(int select);
    real taken, edge_at;
    int  falls;
    power_up(select, REF_PERIOD_S);
    lock_or_fail("lock", reset_at, COLD_LIMIT_S, taken);
    if (taken < 0.0) return;
    falls = lock_falls;
    widest_up = 0.0;
    widest_dn = 0.0;
    wait_for(STEADY_S);
    note_widest("STEADY");

    @(posedge ref_in);
    edge_at = $realtime;
    #1000;
    ref_delay  = edge_at * 1e-12;
    ref_period = ref_period * (1.0 + SLOW_STEP);
    wait_for(STEADY_S);
    note_widest("STEP");
    note("LOCKED_HITS", $sformatf("%0d", locked_hits));
    if (lock_falls != falls || lock !== 1'b1)
      fail($sformatf("lock fell %0d times in steady lock", lock_falls - falls));
    note_codes();
  endtask

  function automatic int ratio_of(int select);
    return select == 3 ? 16 : 8 + 2 * select;
  endfunction

  // ---------------------------------------------------------------- pump hold

  int pump_holds = 0;
  always @(posedge ctrl.pump_hold) pump_holds++;

  // Lock and hold with the watchdog's clock late by the skew; the pump must stay on
  task automatic skewed_watchdog(int select, real skew_s);
    int holds = 0;
    real taken;
    watchdog_skew = skew_s;
    note("SKEW_PS", $sformatf("%0.1f", skew_s * 1e12));
    power_up(select, REF_PERIOD_S);
    lock_and_note("lock", reset_at, COLD_LIMIT_S, "LOCK_TIME_US", 1.5e-6);
    note("PUMP_HOLDS", $sformatf("%0d", pump_holds));
    if (pump_holds != 0) fail($sformatf("pump held %0d times with the reference running", pump_holds));
    note_codes();
  endtask

  // ---------------------------------------------------------------- slow reference

  // fb_clk edges in each reference period, the most since the last lock
  int fb_in_period = 0, fb_per_ref_most = 0;
  always @(posedge fb_clk) fb_in_period++;
  always @(posedge ref_clk) begin
    if (fb_in_period > fb_per_ref_most) fb_per_ref_most = fb_in_period;
    fb_in_period = 0;
  end
  always @(posedge lock) fb_per_ref_most = 0;

  // Calibration must fail with lock never set and no lor, the reference running
  task automatic slow_reference(int select, real period);
    real failed_at;
    rail_check = 1'b1;
    power_up(select, period);
    note("FREF_MHZ", $sformatf("%0.3f", 1e-6 / period));
    note("TARGET_GHZ", $sformatf("%0.4f", ratio_of(select) / period / 1e9));
    while (status_q[2] !== 1'b1 && $realtime < reset_at + CALIBRATION_CYCLES * period * 1e12)
      @(posedge ref_clk);
    if (status_q[2] !== 1'b1) fail("no calibration failure flagged");
    else begin
      failed_at = $realtime;
      note("FAIL_US", $sformatf("%0.4f", (failed_at - reset_at) / 1e6));
      wait_for(40 * period);
    end
    note("FB_PER_REF_MOST", $sformatf("%0d", fb_per_ref_most));
    note("WATCHDOG_PERIOD", $sformatf("%0d", ctrl.watchdog.period_longest));
    if (lock_rises != 0) fail($sformatf("lock rose %0d times", lock_rises));
    if (lor_rises != 0) fail($sformatf("lor rose %0d times with the reference running", lor_rises));
    note_codes();
  endtask

  // After the failure at a slow reference the reference stops: lor must rise within four
  // times the longest reference period since lock in fb_clk edges, and four more for the
  // synchroniser, the compare and the last count, after the edge that was due
  task automatic slow_reference_lost(int select, real period);
    real due;
    int  fb_at_due, bound;
    power_up(select, period);
    while (status_q[2] !== 1'b1 && $realtime < reset_at + CALIBRATION_CYCLES * period * 1e12)
      @(posedge ref_clk);
    if (status_q[2] !== 1'b1) begin
      fail("no calibration failure flagged");
      return;
    end
    if (lor_rises != 0) fail("lor rose with the reference running");
    wait_for(10 * period);

    halt_reference(period, due, fb_at_due);
    bound = 4 * fb_per_ref_most + 4;
    wait_for(2.0e-6);
    note("FB_PER_REF_MOST", $sformatf("%0d", fb_per_ref_most));
    if (lor_rise_at < due) begin
      fail("lor never rose");
      return;
    end
    note("LOR_FB_CYCLES", $sformatf("%0d against %0d", fb_at_lor - fb_at_due, bound));
    note("LOR_NS", $sformatf("%0.1f after the edge due", (lor_rise_at - due) / 1e3));
    if (fb_at_lor - fb_at_due > bound)
      fail($sformatf("lor rose %0d fb_clk cycles after the lost edge", fb_at_lor - fb_at_due));
    note_codes();
  endtask

  // ---------------------------------------------------------------- recalibrate

  real ck_oe_fell_at = -1.0, band_moved_at = -1.0;
  int  ck_edges_closed = 0;
  bit  watch_close = 1'b0;

  always @(negedge ck_oe) if (watch_close && ck_oe_fell_at < 0.0) ck_oe_fell_at = $realtime;
  always @(band) if (watch_close && band_moved_at < 0.0) band_moved_at = $realtime;
  always @(posedge ck_out)
    if (watch_close && ck_oe_fell_at >= 0.0 && $realtime > ck_oe_fell_at + 1000.0) ck_edges_closed++;

  task automatic read_control(output logic [7:0] value);
    probing = 1'b1;
    probe_addr = 4'd0;
    #1 value = reg_rdata;
    probing = 1'b0;
  endtask

  // A recalibrate write while locked, with the hold bit set: ck_oe must fall before the
  // band moves and ck_out stay closed until lock returns
  task automatic recalibrate_locked();
    real taken, from;
    logic [7:0] control;
    power_up(0, REF_PERIOD_S);
    lock_or_fail("lock", reset_at, COLD_LIMIT_S, taken);
    if (taken < 0.0) return;
    wait_for(0.2e-6);
    watch_close = 1'b1;
    write_register(4'd0, RECALIBRATE);
    from = $realtime;
    repeat (4) @(posedge ref_clk);
    if (lock !== 1'b0) fail("lock still high after the recalibrate");
    read_control(control);
    note("CONTROL", $sformatf("0x%02h", control));
    if (control[3] !== 1'b1) fail("the recalibrate write cleared the hold bit");
    lock_or_fail("lock after the recalibrate", from, COLD_LIMIT_S, taken);
    watch_close = 1'b0;
    if (taken >= 0.0) note("LOCK_TIME_US", $sformatf("%0.4f", taken * 1e6));
    if (ck_oe_fell_at < 0.0) fail("ck_oe never fell");
    else if (band_moved_at >= 0.0) begin
      note("CK_OE_TO_BAND_NS", $sformatf("%0.2f", (band_moved_at - ck_oe_fell_at) / 1e3));
      if (band_moved_at <= ck_oe_fell_at + 1000.0) fail("the band moved before ck_out had closed");
    end
    note("CK_OUT_EDGES_CLOSED", $sformatf("%0d", ck_edges_closed));
    if (ck_edges_closed != 0) fail($sformatf("%0d ck_out edges before lock returned", ck_edges_closed));
    hold_lock(0.2e-6);
    note_codes();
  endtask

  // A recalibrate written in standby is taken at wake, as a cold calibration
  int  search_after_wake = 0;
  bit  watch_search = 1'b0;
  always @(posedge ref_clk) if (watch_search && state_q == 8'd1) search_after_wake++;

  task automatic recalibrate_in_standby();
    real taken, wake_at;
    power_up(0, REF_PERIOD_S);
    lock_or_fail("lock", reset_at, COLD_LIMIT_S, taken);
    if (taken < 0.0) return;
    wait_for(0.2e-6);
    @(posedge ref_in);
    standby = 1'b1;
    wait_for(0.1e-6);
    write_register(4'd0, RECALIBRATE);
    wait_for(0.2e-6);
    standby = 1'b0;
    wake_at = $realtime;
    watch_search = 1'b1;
    lock_and_note("lock after wake", wake_at, COLD_LIMIT_S, "LOCK_TIME_US", 0.2e-6);
    note("SEARCH_CYCLES", $sformatf("%0d", search_after_wake));
    if (search_after_wake == 0) fail("the recalibrate was dropped: no band search after wake");
    note_codes();
  endtask

  // ---------------------------------------------------------------- reset while locked

  real ck_rise_at = 0.0, shortest_pulse = 1e9;
  bit  watch_pulses = 1'b0;
  always @(posedge ck_out) ck_rise_at = $realtime;
  always @(negedge ck_out)
    if (watch_pulses && $realtime - ck_rise_at < shortest_pulse) shortest_pulse = $realtime - ck_rise_at;

  // Lock, then reset a quarter ring cycle into a ck_out pulse, or two ring cycles after
  // lowering oe; false where lock never came
  task automatic reset_from_lock(string what, bit oe_first, output real vco_period, output bit locked);
    real taken;
    lock_or_fail(what, reset_at, COLD_LIMIT_S, taken);
    locked = taken >= 0.0;
    if (!locked) return;
    wait_for(0.2e-6);
    vco_period = 1e12 / frequency;

    watch_pulses = 1'b1;
    shortest_pulse = 1e9;
    @(posedge ck_out);
    if (oe_first) begin
      oe = 1'b0;
      #(2.0 * vco_period);
    end else begin
      #(0.25 * vco_period);
    end
    pulse_reset(40e-9);
    oe = 1'b1;
    watch_pulses = 1'b0;
  endtask

  // A bare reset while locked cuts a ck_out pulse; lowering oe two ring cycles ahead of it
  // closes ck_out first, so no runt leaves
  task automatic reset_while_locked();
    real taken, vco_period;
    bit  locked;
    power_up(0, REF_PERIOD_S);
    reset_from_lock("lock", 1'b0, vco_period, locked);
    if (!locked) return;
    note("BARE_RESET_SHORTEST_PS", $sformatf("%0.1f of %0.1f", shortest_pulse, vco_period));

    reset_from_lock("lock after the reset", 1'b1, vco_period, locked);
    if (!locked) return;
    note("OE_FIRST_SHORTEST_PS", $sformatf("%0.1f of %0.1f", shortest_pulse, vco_period));
    if (shortest_pulse < RUNT_FRACTION * vco_period)
      fail($sformatf("a %0.1f ps runt with oe lowered first", shortest_pulse));
    lock_or_fail("lock after the second reset", reset_at, COLD_LIMIT_S, taken);
    note_codes();
  endtask

  // ---------------------------------------------------------------- temperature swing

  // Standby on a reference edge, the other end of the temperature range reached at once,
  // and a relock there from the codes stored at the first
  task automatic swing_wake(real to_c);
    real taken, wake_at;
    int  rises;
    @(posedge ref_in);
    standby = 1'b1;
    rises   = lock_rises;
    set_temperature(to_c);
    wait_for(0.3e-6);
    if (lock_rises != rises || lock !== 1'b0) fail("lock rose in standby");

    // The wait runs past the relock limit, so a slow relock is still timed
    standby = 1'b0;
    wake_at = $realtime;
    lock_or_fail("relock after wake", wake_at, MOVE_LIMIT_S, taken);
    if (taken >= 0.0) begin
      note("RELOCK_TIME_US", $sformatf("%0.4f", taken * 1e6));
      if (taken > RELOCK_LIMIT_S)
        fail($sformatf("relock after wake took %0.4f us, over %0.2f us", taken * 1e6, RELOCK_LIMIT_S * 1e6));
      note_loop("wake");
      hold_lock(0.2e-6);
    end
  endtask

  // Cold start to lock, its time and loop noted, then held
  task automatic cold_lock(int select, output bit locked);
    real taken;
    power_up(select, REF_PERIOD_S);
    lock_or_fail("lock", reset_at, COLD_LIMIT_S, taken);
    locked = taken >= 0.0;
    if (!locked) return;
    note("COLD_LOCK_US", $sformatf("%0.4f", taken * 1e6));
    note_loop("cold");
    hold_lock(0.2e-6);
  endtask

  task automatic temperature_swing(int select, real from_c, real to_c);
    bit locked;
    set_temperature(from_c);
    cold_lock(select, locked);
    if (!locked) return;
    swing_wake(to_c);
    note_pairs();
    note_codes();
  endtask

  // As standby_open_window, the first window after wake straddling the release, with
  // the temperature swing in standby. No lock comes before standby.
  task automatic temperature_swing_open(int select, real from_c, real to_c);
    set_temperature(from_c);
    power_up(select, REF_PERIOD_S);
    wait_release("after calibration");
    if (pre_en !== 1'b0) return;
    wait (since_release >= 40);
    note("STANDBY_AFTER_RELEASE_CYCLES", $sformatf("%0d", since_release));
    swing_wake(to_c);
    note_pairs();
    note_codes();
  endtask

  // ---------------------------------------------------------------- band move at wake

  // The ring is slow at wake. The case passes when the sequencer has moved to the band
  // above before the release and relocks within 2 us, the time being a figure only.
  task automatic band_move(int select);
    real taken, wake_at;
    int  stored, releases_before;
    bit  locked;
    cold_lock(select, locked);
    if (!locked) return;

    // The ring at the stored band's upper trim level falls short of the target by a
    // quarter of the band's trim span, so no preset on that band can reach it
    stored = band_q;
    note("BAND_BEFORE", $sformatf("%0d", stored));
    @(posedge ref_in);
    standby    = 1'b1;
    ring_scale = ratio(mod) / ref_period
                 / (f_point[3][stored] + MOVE_SHORTFALL * (f_point[3][stored] - f_point[1][stored]));
    note("RING_SCALE", $sformatf("%0.3f", ring_scale));
    wait_for(0.3e-6);

    standby = 1'b0;
    wake_at = $realtime;
    releases_before = releases;
    lock_or_fail("relock after wake", wake_at, MOVE_LIMIT_S, taken);
    if (releases == releases_before) fail("no release after wake");
    else begin
      note("BAND_AFTER", $sformatf("%0d", released_band));
      note("BAND_MOVED", released_band != stored ? "1" : "0");
      if (released_band == stored) fail("the band did not move at wake");
    end
    if (taken >= 0.0) begin
      note("BAND_MOVE_RELOCK_US", $sformatf("%0.4f", taken * 1e6));
      note_loop("wake");
      hold_lock(0.2e-6);
    end
    note_pairs();
    note_codes();
  endtask

  // ---------------------------------------------------------------- dispatch

  real end_s;

  initial begin
    rst_n = 1'b0;
    read_table();

    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "closed_loop_tb: no +case=NAME given");
    if (!$value$plusargs("end_us=%f", end_s)) end_s = DEFAULT_END_S * 1e6;
    end_s = end_s * 1e-6;

    if      (case_name == "cold_n8")                 cold_start(0);
    else if (case_name == "cold_n10")                cold_start(1);
    else if (case_name == "cold_n12")                cold_start(2);
    else if (case_name == "cold_n16")                cold_start(3);
    else if (case_name == "ref_outside_bands")       unreachable(2, 12.0 / (1.3 * band_top(15)));
    else if (case_name == "target_below_band0")      unreachable(0, 8.0 / (0.99 * band_bottom(0)));
    else if (case_name == "target_above_band15")     unreachable(3, 16.0 / (1.01 * band_top(15)));
    else if (case_name == "ref_lost_return")         reference_lost();
    else if (case_name == "reset_without_ref")       no_reference();
    else if (case_name == "standby_ref_stopped")     standby_cycle(0, 1'b1, 0.5e-6);
    else if (case_name == "standby_wake_n8")         standby_cycle(0, 1'b0, 0.3e-6);
    else if (case_name == "standby_wake_n16")        standby_cycle(3, 1'b0, 0.3e-6);
    else if (case_name == "standby_open_window")     standby_open_window();
    else if (case_name == "band_short_1pct")         band_short(0.01);
    else if (case_name == "band_short_3pct")         band_short(0.03);
    else if (case_name == "ring_low_1p0")            ring_short(0.010, 1'b0);
    else if (case_name == "ring_low_1p5")            ring_short(0.015, 1'b0);
    else if (case_name == "ring_low_1p0_released")   ring_short(0.010, 1'b1);
    else if (case_name == "ring_low_1p5_released")   ring_short(0.015, 1'b1);
    else if (case_name == "trim_target_double")      doubled_target();
    else if (case_name == "trim_override_63")        trim_forced();
    else if (case_name == "nsel_change")             ratio_change();
    else if (case_name == "reset_in_calibration")    reset_midway();
    else if (case_name == "standby_in_calibration")  standby_midway();
    else if (case_name == "count_carry_128")         begin carry(0, 127.6); carry_verdict(127, 128); end
    else if (case_name == "count_carry_256")         begin carry(3, 255.6); carry_verdict(255, 256); end
    else if (case_name == "ring_slip_0p1_n8")        ring_slip(0, 0.001);
    else if (case_name == "ring_slip_0p2_n8")        ring_slip(0, 0.002);
    else if (case_name == "ring_slip_0p4_n8")        ring_slip(0, 0.004);
    else if (case_name == "ring_slip_0p1_n16")       ring_slip(3, 0.001);
    else if (case_name == "ring_slip_0p2_n16")       ring_slip(3, 0.002);
    else if (case_name == "ring_slip_0p4_n16")       ring_slip(3, 0.004);
    else if (case_name == "watchdog_skew_n8")        skewed_watchdog(0, 10e-12);
    else if (case_name == "watchdog_skew_n16")       skewed_watchdog(3, 10e-12);
    else if (case_name == "ref_30mhz_n8")            slow_reference(0, 1.0 / 30e6);
    else if (case_name == "ref_30mhz_n16")           slow_reference(3, 1.0 / 30e6);
    else if (case_name == "ref_60mhz_n8")            slow_reference(0, 1.0 / 60e6);
    else if (case_name == "ref_60mhz_n16")           slow_reference(3, 1.0 / 60e6);
    else if (case_name == "ref_125mhz_n8")           slow_reference(0, 1.0 / 125e6);
    else if (case_name == "ref_125mhz_n16")          slow_reference(3, 1.0 / 125e6);
    else if (case_name == "ref_30mhz_lost")          slow_reference_lost(0, 1.0 / 30e6);
    else if (case_name == "recalibrate_locked")      recalibrate_locked();
    else if (case_name == "recalibrate_in_standby")  recalibrate_in_standby();
    else if (case_name == "reset_while_locked")      reset_while_locked();
    else if (case_name == "swing_up_n8")             temperature_swing(0, COLD_END_C, HOT_END_C);
    else if (case_name == "swing_up_n10")            temperature_swing(1, COLD_END_C, HOT_END_C);
    else if (case_name == "swing_up_n12")            temperature_swing(2, COLD_END_C, HOT_END_C);
    else if (case_name == "swing_up_n16")            temperature_swing(3, COLD_END_C, HOT_END_C);
    else if (case_name == "swing_down_n8")           temperature_swing(0, HOT_END_C, COLD_END_C);
    else if (case_name == "swing_down_n10")          temperature_swing(1, HOT_END_C, COLD_END_C);
    else if (case_name == "swing_down_n12")          temperature_swing(2, HOT_END_C, COLD_END_C);
    else if (case_name == "swing_down_n16")          temperature_swing(3, HOT_END_C, COLD_END_C);
    else if (case_name == "swing_up_open_window_n8")    temperature_swing_open(0, COLD_END_C, HOT_END_C);
    else if (case_name == "swing_up_open_window_n16")   temperature_swing_open(3, COLD_END_C, HOT_END_C);
    else if (case_name == "swing_down_open_window_n8")  temperature_swing_open(0, HOT_END_C, COLD_END_C);
    else if (case_name == "swing_down_open_window_n16") temperature_swing_open(3, HOT_END_C, COLD_END_C);
    else if (case_name == "band_move_n8")            band_move(0);
    else if (case_name == "ref_gap_3_n8")            locked_hit(0, HIT_GAP, 3.0 * REF_PERIOD_S);
    else if (case_name == "ref_gap_3_n16")           locked_hit(3, HIT_GAP, 3.0 * REF_PERIOD_S);
    else if (case_name == "ref_jump_late_n8")        locked_hit(0, HIT_JUMP, 1.0e-9);
    else if (case_name == "ref_jump_early_n16")      locked_hit(3, HIT_JUMP, -1.0e-9);
    else if (case_name == "ref_jump_small_n16")      locked_hit(3, HIT_JUMP, 0.3e-9);
    else if (case_name == "ref_jump_small_n8")       locked_hit(0, HIT_JUMP, -0.4e-9);
    else if (case_name == "ref_jump_mid_late_n16")   locked_hit(3, HIT_JUMP, 0.7e-9);
    else if (case_name == "ref_jump_mid_early_n16")  locked_hit(3, HIT_JUMP, -0.6e-9);
    else if (case_name == "ref_jump_mid_late_n8")    begin hit_must_clear = 1'b1; locked_hit(0, HIT_JUMP, 0.8e-9); end
    else if (case_name == "ref_jump_mid_early_n8")   begin hit_must_clear = 1'b1; locked_hit(0, HIT_JUMP, -0.8e-9); end
    else if (case_name == "ref_jump_inside_n16")     begin hit_must_keep = 1'b1; locked_hit(3, HIT_JUMP, -0.15e-9); end
    else if (case_name == "steady_lock_n8")          steady_lock(0);
    else if (case_name == "steady_lock_n10")         steady_lock(1);
    else if (case_name == "steady_lock_n12")         steady_lock(2);
    else if (case_name == "steady_lock_n16")         steady_lock(3);
    else if (case_name == "ref_step_up_n8")          locked_hit(0, HIT_STEP, -0.002);
    else if (case_name == "ref_step_down_n16")       locked_hit(3, HIT_STEP, 0.002);
    else $fatal(1, "closed_loop_tb: unknown case %s", case_name);
    finish();
  end

  // Time-out by simulated time
  initial begin
    wait (end_s > 0.0);
    #(end_s * 1e12);
    fail($sformatf("time-out at %0.2f us", end_s * 1e6));
    finish();
  end

endmodule
