// ----------------------------------------------------------------------------
// wimtoc_ctrl.sv: controller of the Wimtoc clock multiplier
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module wimtoc_ctrl (
    input  logic       ref_clk,
    input  logic       fb_clk,
    input  logic       d2,
    input  logic       up,
    input  logic       dn,

    input  logic       rst_n,
    input  logic       standby,
    input  logic       oe,
    input  logic [1:0] nsel,

    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    output logic [3:0] band,
    output logic [5:0] trim,
    output logic [2:0] mod,
    output logic [1:0] rsel,
    output logic       pre_en,
    output logic [5:0] preset,
    output logic       bias_en,
    output logic       tune_en,
    output logic       vco_en,
    output logic       div_en,
    output logic       pfd_en,
    output logic       cp_en,
    output logic       ck_oe,

    output logic       lock,
    output logic       lor
);

    logic       ref_rst_n, lock_rst_n;
    logic [1:0] nsel_sync;
    logic       standby_sync, standby_flag, standby_seen, standby_ack, lor_sync;
    logic       recalibrate, band_override, trim_override, hold_until_lock;
    logic [3:0] band_forced;
    logic [5:0] trim_forced;
    logic [12:0] target;
    logic       window_run, window_select, clear_a, clear_b;
    logic [9:0] count_a, count_b, count_last, difference;
    logic       overflow_a, overflow_b;
    logic       stop_request, restart, released, pump_on;
    logic       cal_fail, calibrated, pump_hold, hit;
    logic [4:0] state_code;
    logic       go, ring_on, awake;

    // ------------------------------------------------------------ resets and pins
    reset_sync ref_reset (.clk(ref_clk), .arst_n(rst_n), .rst_n(ref_rst_n));

    // lor, standby, the pump hold and a phase hit clear lock at once; the clear lifts on ref_clk
    reset_sync lock_reset (.clk(ref_clk), .arst_n(rst_n & ~lor & ~standby & ~pump_hold & ~hit), .rst_n(lock_rst_n));

    sync_bits #(.WIDTH(4)) pin_sync (
        .clk(ref_clk), .rst_n(ref_rst_n),
        .in({nsel, standby, lor}), .out({nsel_sync, standby_sync, lor_sync}));

    // A standby pulse with the reference stopped is still seen when it returns.
    always_ff @(posedge ref_clk or posedge standby)
        if (standby)                        standby_flag <= 1'b1;
        else if (standby_ack || !ref_rst_n) standby_flag <= 1'b0;

    sync_bits #(.WIDTH(1)) flag_sync (.clk(ref_clk), .rst_n(ref_rst_n), .in(standby_flag), .out(standby_seen));

    // ------------------------------------------------------------ registers
    registers register_block (
        .clk(ref_clk), .rst_n(ref_rst_n), .addr(reg_addr), .wdata(reg_wdata), .we(reg_we), .rdata(reg_rdata),
        .recalibrate(recalibrate), .band_override(band_override), .trim_override(trim_override),
        .hold_until_lock(hold_until_lock), .band_forced(band_forced), .trim_forced(trim_forced), .target(target),
        .lock(lock), .lor(lor), .cal_fail(cal_fail), .calibrated(calibrated), .band(band), .trim(trim),
        .preset(preset), .count(count_last), .state(state_code), .difference(difference));

    // ------------------------------------------------------------ sequence
    sequencer control (
        .clk(ref_clk), .rst_n(ref_rst_n), .lock_rst_n(lock_rst_n),
        .nsel(nsel_sync), .standby_seen(standby_seen), .standby_level(standby_sync), .lor(lor_sync),
        .standby_ack(standby_ack),
        .recalibrate(recalibrate), .band_override(band_override), .band_forced(band_forced),
        .trim_override(trim_override), .trim_forced(trim_forced), .target(target),
        .count_a(count_a), .count_b(count_b), .overflow_a(overflow_a), .overflow_b(overflow_b),
        .window_run(window_run), .window_select(window_select), .clear_a(clear_a), .clear_b(clear_b),
        .band(band), .trim(trim), .preset(preset), .mod(mod), .rsel(rsel),
        .stop_request(stop_request), .restart(restart), .released(released),
        .lock(lock), .cal_fail(cal_fail), .calibrated(calibrated),
        .count_last(count_last), .difference(difference), .state_code(state_code));

    // ------------------------------------------------------------ counters on d2
    window_counter counters (
        .d2(d2), .rst_n(rst_n), .run(window_run), .select(window_select),
        .clear_a(clear_a), .clear_b(clear_b), .count_a(count_a), .count_b(count_b),
        .overflow_a(overflow_a), .overflow_b(overflow_b));

    // ------------------------------------------------------------ phase check on d2
    phase_hit pulse_check (.d2(d2), .rst_n(rst_n), .up(up), .dn(dn), .hit(hit));

    // ------------------------------------------------------------ watchdog on fb_clk
    ref_watchdog watchdog (
        .ref_clk(ref_clk), .fb_clk(fb_clk), .rst_n(rst_n),
        .locked(lock), .dn(dn), .lor(lor), .pump_hold(pump_hold));

    // ------------------------------------------------------------ ring stop and output gate
    assign go = rst_n & ~standby & ~stop_request;

    vco_domain ring_domain (.d2(d2), .rst_n(rst_n), .go(go), .ring_on(ring_on), .awake(awake));

    // ------------------------------------------------------------ pump release
    // The PFD's clear and the pump lift on the falling ref_clk edge after E0, so the first
    // pair compared is E1 and the first divider edge.
    always_ff @(negedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) pump_on <= 1'b0;
        else            pump_on <= released;

    // ------------------------------------------------------------ enables
    // The bias runs whenever the supply is up, reset included, so that the band DAC's
    // gate filter is charged before the first count; rst_n must be held for the bias's
    // power-up settling time.
    assign bias_en = 1'b1;
    assign tune_en = rst_n & (~standby | ring_on);
    assign vco_en  = ring_on & restart;
    assign div_en  = vco_en;
    assign pfd_en  = pump_on & ring_on;
    assign cp_en   = pump_on & ring_on & ~lor & ~pump_hold;
    assign pre_en  = tune_en & ~pump_on;
    assign ck_oe   = oe & awake & (lock | ~hold_until_lock);

endmodule
