// ----------------------------------------------------------------------------
// arith_tb.sv: the sequencer's calibration on given counts
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module arith_tb;

    localparam int CYCLE_LIMIT = 4000;

    logic       clk = 1'b0, rst_n;
    logic [1:0] nsel;
    logic [12:0] target;
    logic [9:0] count_a;
    logic       overflow_a;
    int         count_32[16], count_vc[16], count_low[16], count_high[16];
    int         unknown_reads;

    logic       window_run, window_select, clear_a, clear_b, standby_ack;
    logic [3:0] band;
    logic [5:0] trim, preset;
    logic [2:0] mod;
    logic [1:0] rsel;
    logic       stop_request, restart, released, lock, cal_fail, calibrated;
    logic [9:0] count_last, difference;
    logic [4:0] state_code;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .lock_rst_n(rst_n), .nsel(nsel),
        .standby_seen(1'b0), .standby_level(1'b0), .lor(1'b0), .standby_ack(standby_ack),
        .recalibrate(1'b0), .band_override(1'b0), .band_forced(4'd0),
        .trim_override(1'b0), .trim_forced(6'd0), .target(target),
        .count_a(count_a), .count_b(10'd0), .overflow_a(overflow_a), .overflow_b(1'b0),
        .window_run(window_run), .window_select(window_select), .clear_a(clear_a), .clear_b(clear_b),
        .band(band), .trim(trim), .preset(preset), .mod(mod), .rsel(rsel),
        .stop_request(stop_request), .restart(restart), .released(released),
        .lock(lock), .cal_fail(cal_fail), .calibrated(calibrated),
        .count_last(count_last), .difference(difference), .state_code(state_code));

    always #2000 clk = ~clk;

    // the count that the window being read would have given
    always_comb begin
        int value;
        if (dut.window_cycles == 7'd32)
            value = preset == 6'd16 ? count_32[band] : -1;
        else if (preset == 6'd16)
            value = count_vc[band];
        else if (preset == 6'd0)
            value = count_low[band];
        else if (preset == 6'd32)
            value = count_high[band];
        else
            value = -1;
        count_a    = value < 0 ? 10'd0 : 10'(value);
        overflow_a = value > 1023;
    end

    always @(posedge clk)
        if (dut.phase == dut.P_READ && dut.timer == 7'd2) begin
            if (dut.window_cycles == 7'd32 ? count_32[band] < 0 :
                preset == 6'd16 ? count_vc[band] < 0 : preset == 6'd0 ? count_low[band] < 0 :
                preset == 6'd32 ? count_high[band] < 0 : 1'b1)
                unknown_reads++;
        end

    initial begin
        string path, word;
        int    file, ratio, value, index, a, b, c, cycles, fields;

        if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors=PATH");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);

        while (!$feof(file)) begin
            fields = $fscanf(file, "%s", word);
            if (fields != 1) break;

            // one case: ratio and target, then the counts of every band
            if (word != "case") $fatal(1, "expected 'case', read '%s'", word);
            if ($fscanf(file, "%d %d", ratio, value) != 2) $fatal(1, "garbled case line");
            nsel   = ratio == 8 ? 2'd0 : ratio == 10 ? 2'd1 : ratio == 12 ? 2'd2 : ratio == 16 ? 2'd3 : 2'bxx;
            if ($isunknown(nsel)) $fatal(1, "N = %0d", ratio);
            target = 13'(value);
            for (index = 0; index < 16; index++) begin
                if ($fscanf(file, "%d %d %d %d %d", value, a, b, c, cycles) != 5 || value != index)
                    $fatal(1, "garbled counts of band %0d", index);
                count_32[index]   = a;
                count_vc[index]   = b;
                count_low[index]  = c;
                count_high[index] = cycles;
            end

            // run it to the release or the failure
            unknown_reads = 0;
            rst_n = 1'b0;
            #1 rst_n = 1'b0;
            repeat (2) @(posedge clk);
            #1 rst_n = 1'b1;
            for (cycles = 0; cycles < CYCLE_LIMIT; cycles++) begin
                @(posedge clk);
                if (dut.state == dut.S_RELEASE || dut.state == dut.S_FAIL) break;
            end
            #1;
            if (cycles == CYCLE_LIMIT)
                $display("RESULT timeout");
            else
                $display("RESULT band %0d fail %0d trim %0d applied %0d k %0d unknown %0d",
                         dut.band_code, cal_fail, dut.code_target, trim, int'(preset) - 16, unknown_reads);
        end
        $finish;
    end

endmodule
