// ----------------------------------------------------------------------------
// reset_tb.sv: unknown controller outputs through reset
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module reset_tb;

  localparam real REF_PERIOD_S = 4.0e-9;
  localparam real D2_PERIOD_S  = 1.0e-9;
  localparam real FB_PERIOD_S  = 8.0e-9;
  localparam real D2_OFFSET_S  = 0.13e-9;
  localparam real FB_OFFSET_S  = 0.77e-9;

  localparam real RESET_LOW_S  = 20e-9;
  localparam real RUN_S        = 2.0e-6;
  localparam real PULSE_AT_S   = 2.0213e-6;
  localparam real PULSE_LOW_S  = 20e-9;
  localparam real RERUN_S      = 1.0e-6;
  localparam real STANDBY_S    = 1.0e-6;
  localparam int  OFFENDERS    = 8;

  logic       ref_clk = 1'b0;
  logic       up      = 1'b0;
  logic       dn      = 1'b0;
  bit         standby_power_up = 1'b0;
  logic       rst_n;
  logic       standby = 1'b0;
  logic       oe      = 1'b1;
  logic [1:0] nsel    = 2'd0;
  logic [3:0] reg_addr  = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we    = 1'b0;

  wire [7:0] reg_rdata;
  wire [3:0] band;
  wire [5:0] trim;
  wire [2:0] mod;
  wire [1:0] rsel;
  wire       pre_en;
  wire [5:0] preset;
  wire       bias_en, tune_en, vco_en, div_en, pfd_en, cp_en;
  wire       ck_oe, lock, lor;
  wire       d2, fb_clk;

  wimtoc_ctrl dut (
    .ref_clk(ref_clk), .fb_clk(fb_clk), .d2(d2), .up(up), .dn(dn),
    .rst_n(rst_n), .standby(standby), .oe(oe), .nsel(nsel),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .band(band), .trim(trim), .mod(mod), .rsel(rsel),
    .pre_en(pre_en), .preset(preset),
    .bias_en(bias_en), .tune_en(tune_en), .vco_en(vco_en), .div_en(div_en),
    .pfd_en(pfd_en), .cp_en(cp_en),
    .ck_oe(ck_oe), .lock(lock), .lor(lor));

  // ---------------------------------------------------------------- clocks

  always #(REF_PERIOD_S * 0.5e12) ref_clk = ~ref_clk;

  // The ring runs only with tune_en and vco_en, and the dividers only with div_en, which
  // holds d2 high and fb_clk low. An unknown enable gives an unknown clock.
  logic d2_state = 1'b1, fb_state = 1'b0;
  wire  running = tune_en & vco_en & div_en;

  initial begin
    #(D2_OFFSET_S * 1e12);
    forever begin
      #(D2_PERIOD_S * 0.5e12);
      if (running === 1'b1) d2_state = ~d2_state;
    end
  end

  initial begin
    #(FB_OFFSET_S * 1e12);
    forever begin
      #(FB_PERIOD_S * 0.5e12);
      if (running === 1'b1) fb_state = ~fb_state;
    end
  end

  always @(div_en)
    if (div_en === 1'b0) begin
      d2_state = 1'b1;
      fb_state = 1'b0;
    end

  assign d2     = div_en === 1'b0 ? 1'b1 : (^{running, div_en}) === 1'bx ? 1'bx : d2_state;
  assign fb_clk = div_en === 1'b0 ? 1'b0 : (^{running, div_en}) === 1'bx ? 1'bx : fb_state;

  // ---------------------------------------------------------------- unknown bits

  int    unknown_bits = 0;
  int    samples      = 0;
  int    named        = 0;
  bit    sampling     = 1'b0;
  string offenders[$];

  task automatic tally(string name, logic [7:0] value, int width);
    for (int i = 0; i < width; i++)
      if (value[i] === 1'bx || value[i] === 1'bz) begin
        unknown_bits++;
        if (named < OFFENDERS) begin
          offenders.push_back($sformatf("%s[%0d] at %0.3f ns", name, i, $realtime / 1e3));
          named++;
        end
      end
  endtask

  task automatic sample_outputs();
    samples++;
    tally("band", band, 4);
    tally("trim", trim, 6);
    tally("mod", mod, 3);
    tally("rsel", rsel, 2);
    tally("pre_en", pre_en, 1);
    tally("preset", preset, 6);
    tally("bias_en", bias_en, 1);
    tally("tune_en", tune_en, 1);
    tally("vco_en", vco_en, 1);
    tally("div_en", div_en, 1);
    tally("pfd_en", pfd_en, 1);
    tally("cp_en", cp_en, 1);
    tally("ck_oe", ck_oe, 1);
    tally("lock", lock, 1);
    tally("lor", lor, 1);

    // Step the address 1 ps at a time so each read settles before it is taken
    for (int address = 0; address < 16; address++) begin
      reg_addr = address;
      #1;
      tally($sformatf("reg_rdata@%0d", address), reg_rdata, 8);
    end
    reg_addr = 4'd0;
  endtask

  // Sampling starts on the first rising edge and then takes both edges
  always @(ref_clk)
    if (sampling || ref_clk) begin
      sampling = 1'b1;
      #1;
      sample_outputs();
    end

  // ---------------------------------------------------------------- reset sequence

  // Power-up with standby low and a second reset pulse, or with standby held high
  // through reset and for a while after it
  initial begin
    standby_power_up = $test$plusargs("standby_power_up");
    rst_n = 1'b0;
    if (standby_power_up) begin
      standby = 1'b1;
      #(RESET_LOW_S * 1e12);
      rst_n = 1'b1;
      #(STANDBY_S * 1e12);
      standby = 1'b0;
      #(RERUN_S * 1e12);
    end else begin
      #(RESET_LOW_S * 1e12);
      rst_n = 1'b1;
      #((PULSE_AT_S - RESET_LOW_S) * 1e12);
      rst_n = 1'b0;
      #(PULSE_LOW_S * 1e12);
      rst_n = 1'b1;
      #(RERUN_S * 1e12);
    end

    $display("INFO samples %0d", samples);
    foreach (offenders[i]) $display("INFO unknown %s", offenders[i]);
    $display("unknown_outputs = %0d", unknown_bits);
    $finish;
  end

endmodule
