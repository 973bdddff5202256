// ----------------------------------------------------------------------------
// sequencer.sv: calibration, release, lock and relock on ref_clk
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        lock_rst_n,      // cleared at once by lor, standby, the pump hold and a phase hit

    // pins and flags, already in this domain
    input  logic [1:0]  nsel,
    input  logic        standby_seen,
    input  logic        standby_level,
    input  logic        lor,
    output logic        standby_ack,

    // registers
    input  logic        recalibrate,
    input  logic        band_override,
    input  logic [3:0]  band_forced,
    input  logic        trim_override,
    input  logic [5:0]  trim_forced,
    input  logic [12:0] target,

    // counters on d2
    input  logic [9:0]  count_a,
    input  logic [9:0]  count_b,
    input  logic        overflow_a,
    input  logic        overflow_b,
    output logic        window_run,
    output logic        window_select,
    output logic        clear_a,
    output logic        clear_b,

    // core
    output logic [3:0]  band,
    output logic [5:0]  trim,
    output logic [5:0]  preset,
    output logic [2:0]  mod,
    output logic [1:0]  rsel,
    output logic        stop_request,
    output logic        restart,
    output logic        released,

    // status
    output logic        lock,
    output logic        cal_fail,
    output logic        calibrated,
    output logic [9:0]  count_last,
    output logic [9:0]  difference,
    output logic [4:0]  state_code
);

    // ------------------------------------------------------------ constants
    localparam int BIAS_CYCLES   = 25;
    localparam int SETTLE_CYCLES = 4;
    localparam int READ_CYCLES   = 3;
    localparam int SEARCH_WINDOW = 32;
    localparam int TRIM_WINDOW   = 64;
    localparam int WAKE_CYCLES   = 10;
    localparam int LOCK_WINDOW   = 32;
    localparam int FAIL_WINDOWS  = 16;
    localparam int K_SPAN        = 16;
    localparam int PHASE_LIMIT   = 127;

    localparam logic [12:0] TARGET_DEFAULT = 13'd1438;
    localparam logic [16:0] RECIPROCAL_ONE = 17'd32768;   // 2 * 2^14, for the rounded 2^14 / difference

    typedef enum logic [4:0] {
        S_BIAS, S_SEARCH, S_CAL_VC, S_CAL_LOW, S_CAL_HIGH, S_DIVIDE, S_RELEASE, S_TRACK,
        S_FAIL, S_STANDBY, S_WAKE, S_WAKE_COUNT, S_SECANT, S_NO_REF
    } state_t;

    typedef enum logic [1:0] {P_SETTLE, P_COUNT, P_READ} phase_t;

    state_t      state;
    phase_t      phase;
    logic [6:0]  timer;
    logic [6:0]  window_cycles;

    // ------------------------------------------------------------ ratio
    logic [1:0]  nsel_applied;
    logic [9:0]  target_32, target_64;

    always_comb begin
        case (nsel_applied)
            2'd0:    begin target_32 = 10'd128; mod = 3'd3; end
            2'd1:    begin target_32 = 10'd160; mod = 3'd4; end
            2'd2:    begin target_32 = 10'd192; mod = 3'd5; end
            default: begin target_32 = 10'd256; mod = 3'd7; end
        endcase
        target_64 = target_32 << 1;
        rsel      = nsel_applied;
    end

    // ------------------------------------------------------------ codes
    logic [3:0]  band_code, probe;
    logic signed [5:0] k_code;
    logic [9:0]  count_vc, count_low, count_high;
    logic [5:0]  code_default, code_target;
    logic [9:0]  reciprocal;

    // search
    logic [3:0]  search_bit;
    logic [9:0]  count_here, count_above;
    logic        here_known;

    // division
    logic        divide_start, divide_busy, divide_done;
    logic [16:0] dividend;
    logic [10:0] divisor;
    logic [3:0]  quotient_bits;
    logic [9:0]  quotient;
    logic [1:0]  divide_step;
    logic        error_negative;
    logic [16:0] error_magnitude;

    // counts, an overflowed counter reading full scale
    logic [9:0]  reading_a, reading_b;
    logic        level_overflow;

    // tracking
    logic        window_seen, good_before, ever_locked, from_cold, band_moved;
    logic [4:0]  wrong_windows;
    logic [9:0]  window_count;
    logic        window_good;
    logic        accepted;
    logic signed [7:0]  phase_sum, phase_next;
    logic signed [10:0] window_error;
    logic signed [11:0] phase_wide;
    logic        window_qualified, window_wrong, reanchor, window_hit;
    logic [4:0]  anchor_age;

    // mode changes
    logic        cold_pending;

    // relock
    logic signed [10:0] wake_error;
    logic [6:0]  wake_error_size;
    logic [16:0] secant_product;
    logic [9:0]  secant_step;
    logic signed [11:0] k_next;

    // ------------------------------------------------------------ applied trim
    // The clamp is 1.5 times the code that the default target gives on the measured
    // difference, and it applies to every code sent to the pump, overridden or not.
    logic [6:0]  trim_ceiling;
    logic [5:0]  trim_chosen, trim_limit;

    assign trim_ceiling = 7'(code_default) + 7'(code_default >> 1);
    assign trim_limit   = trim_ceiling > 7'd63 ? 6'd63 : 6'(trim_ceiling);
    assign trim_chosen  = trim_override ? trim_forced : code_target;
    assign trim         = !calibrated ? 6'd0 : 7'(trim_chosen) > trim_ceiling ? trim_limit : trim_chosen;

    assign band       = state == S_SEARCH ? probe : band_code;
    assign preset     = 6'(k_code + 6'sd16);
    assign difference = count_high > count_low ? count_high - count_low : 10'd0;
    assign state_code = state;

    // ------------------------------------------------------------ divider
    seq_divider divider (
        .clk(clk), .rst_n(rst_n), .start(divide_start), .dividend(dividend), .divisor(divisor),
        .bits(quotient_bits), .busy(divide_busy), .done(divide_done), .quotient(quotient));

    // operands of each step, all rounded half up as floor((2 X + d) / 2 d)
    logic [15:0] error_doubled;

    assign error_negative  = count_vc > target_64;
    assign error_magnitude = error_negative ? 17'(count_vc - target_64) << 5 : 17'(target_64 - count_vc) << 5;
    assign error_doubled   = 16'(error_magnitude);
    assign divisor         = {difference, 1'b0};

    always_comb
        case (divide_step)
            2'd0:    begin dividend = {3'd0, TARGET_DEFAULT, 1'b0} + 17'(difference); quotient_bits = 4'd6; end
            2'd1:    begin dividend = {3'd0, target, 1'b0} + 17'(difference);         quotient_bits = 4'd6; end
            2'd2:    begin dividend = {error_doubled, 1'b0} + 17'(difference);        quotient_bits = 4'd5; end
            default: begin dividend = RECIPROCAL_ONE + 17'(difference);                quotient_bits = 4'd10; end
        endcase

    // ------------------------------------------------------------ lock windows
    assign reading_a    = overflow_a ? 10'h3ff : count_a;
    assign reading_b    = overflow_b ? 10'h3ff : count_b;
    assign window_count = window_select ? reading_a : reading_b;
    assign window_good  = window_count == target_32;
    assign accepted     = reading_a <= target_32;

    // Phase walk since the release: the windows lose no d2 edge and count none twice, so
    // the sum of their errors is the phase in d2 periods. It saturates at +-127 and then
    // stays there until the next release, so that it can never return to zero by a wrap.
    assign window_error = 11'(window_count) - 11'(target_32);
    assign phase_wide   = 12'(phase_sum) + 12'(window_error);

    always_comb
        if (phase_sum == 8'(PHASE_LIMIT) || phase_sum == -8'(PHASE_LIMIT)) phase_next = phase_sum;
        else if (phase_wide >= 12'(PHASE_LIMIT))                          phase_next = 8'(PHASE_LIMIT);
        else if (phase_wide <= -12'(PHASE_LIMIT))                         phase_next = -8'(PHASE_LIMIT);
        else                                                               phase_next = 8'(phase_wide);

    // Re-anchor. Once lock has been set after a release, a slip (a reference gap, a phase
    // hit) leaves the sum off zero for good although the loop is back in phase. Two exact
    // windows in a row with no hit then re-anchor the sum at zero and may set lock again;
    // a wrong window within FAIL_WINDOWS of a re-anchor is a second slip and ends in a new
    // calibration, so a ring that slips steadily is still caught.
    assign reanchor         = ever_locked && window_good && good_before && !window_hit && phase_next != 8'sd0
                              && anchor_age == 5'(FAIL_WINDOWS);
    assign window_qualified = window_good && good_before && !window_hit && (phase_next == 8'sd0 || reanchor);
    assign window_wrong     = !window_qualified && (!window_good || window_hit || phase_next != 8'sd0);

    // ------------------------------------------------------------ relock step
    // k moves by 64 e / difference for a 32-cycle count error e, from the reciprocal
    // 2^14 / difference stored at cold start, so no division is needed at wake. An error
    // over 127 counts is beyond any band's preset range, so it is limited there.
    logic [10:0] wake_error_magnitude;

    assign wake_error           = 11'(target_32) - 11'(count_last);
    assign wake_error_magnitude = wake_error < 0 ? 11'(-wake_error) : 11'(wake_error);
    assign wake_error_size      = wake_error_magnitude > 11'd127 ? 7'd127 : 7'(wake_error_magnitude);
    assign secant_product       = 17'(wake_error_size) * 17'(reciprocal);
    assign secant_step          = 10'((secant_product + 17'd128) >> 8);
    assign k_next               = wake_error < 0 ? 12'(k_code) - 12'(secant_step) : 12'(k_code) + 12'(secant_step);

    // ------------------------------------------------------------ sequence
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state         <= S_BIAS;
            phase         <= P_SETTLE;
            timer         <= '0;
            window_cycles <= 7'(SEARCH_WINDOW);
            nsel_applied  <= '0;
            band_code     <= '0;
            probe         <= '0;
            // The ring idles at band 0 and k = -16, its slowest, until the cold start, to
            // give the watchdog the most time per reference period before it has learnt one.
            k_code        <= -6'sd16;
            count_vc      <= '0;
            count_low     <= '0;
            count_high    <= '0;
            level_overflow <= 1'b0;
            count_last    <= '0;
            code_default  <= '0;
            code_target   <= '0;
            reciprocal    <= '0;
            search_bit    <= '0;
            count_here    <= '0;
            count_above   <= '0;
            here_known    <= 1'b0;
            divide_start  <= 1'b0;
            divide_step   <= '0;
            window_run    <= 1'b0;
            window_select <= 1'b0;
            clear_a       <= 1'b1;
            clear_b       <= 1'b1;
            window_seen   <= 1'b0;
            good_before   <= 1'b0;
            ever_locked   <= 1'b0;
            from_cold     <= 1'b1;
            band_moved    <= 1'b0;
            wrong_windows <= '0;
            phase_sum     <= '0;
            anchor_age    <= 5'(FAIL_WINDOWS);
            cold_pending  <= 1'b0;
            stop_request  <= 1'b0;
            restart       <= 1'b1;
            released      <= 1'b0;
            cal_fail      <= 1'b0;
            calibrated    <= 1'b0;
            standby_ack   <= 1'b0;
        end else begin
            divide_start <= 1'b0;
            standby_ack  <= 1'b0;
            timer        <= timer + 7'd1;

            // -------------------------------------------- mode changes
            // A recalibrate or a new nsel clears lock on the cycle that it is seen and
            // starts the cold calibration on the next, so that ck_oe has fallen before the
            // band moves. One seen during standby or bias settling waits for its end.
            if (recalibrate || nsel != nsel_applied)
                cold_pending <= 1'b1;

            if (standby_seen && state != S_STANDBY) begin
                open_loop(S_STANDBY);

            end else if (state != S_BIAS && state != S_STANDBY && cold_pending) begin
                start_cold();

            end else if (lor && state != S_BIAS && state != S_STANDBY && state != S_NO_REF && state != S_FAIL) begin
                open_loop(S_NO_REF);

            end else begin

                // settle, count over window_cycles, then read; count_step() marks the read
                if (state == S_SEARCH || state == S_CAL_VC || state == S_CAL_LOW || state == S_CAL_HIGH ||
                    state == S_WAKE_COUNT)
                    case (phase)
                        P_SETTLE:
                            if (timer == 7'h7f) begin
                                phase      <= P_COUNT;
                                timer      <= '0;
                                window_run <= 1'b1;
                                clear_a    <= 1'b0;
                            end
                        P_COUNT:
                            if (timer == window_cycles - 7'd1) begin
                                phase      <= P_READ;
                                timer      <= '0;
                                window_run <= 1'b0;
                            end
                        default:
                            if (timer == 7'(READ_CYCLES - 1)) count_last <= reading_a;
                    endcase

                case (state)

                    // -------------------------------- bias settling
                    S_BIAS:
                        if (timer == 7'(BIAS_CYCLES - 1))
                            start_cold();

                    // -------------------------------- band search at V_c
                    // Four binary steps keep the highest band whose count is not above the
                    // target, then the neighbour above is counted where it was not.
                    S_SEARCH:
                        if (count_step()) begin
                            if (search_bit != 4'd0) begin
                                if (accepted) begin
                                    band_code  <= probe;
                                    count_here <= reading_a;
                                    here_known <= 1'b1;
                                end else if (search_bit == 4'd1) begin
                                    count_above <= reading_a;
                                end
                                search_bit <= search_bit >> 1;

                                if (search_bit != 4'd1) begin
                                    probe <= (accepted ? probe : band_code) | (search_bit >> 1);
                                    begin_count(SETTLE_CYCLES, SEARCH_WINDOW);
                                end else if (accepted && probe != 4'd15) begin
                                    probe <= probe + 4'd1;
                                    begin_count(SETTLE_CYCLES, SEARCH_WINDOW);
                                end else if (!accepted && !here_known) begin
                                    probe <= 4'd0;
                                    begin_count(SETTLE_CYCLES, SEARCH_WINDOW);
                                end else if (accepted) begin
                                    finish_search(probe, reading_a, reading_a);
                                end else begin
                                    finish_search(band_code, count_here, reading_a);
                                end

                            end else if (probe == 4'd0 && band_code == 4'd0) begin
                                finish_search(band_code, reading_a, count_above);
                            end else begin
                                finish_search(band_code, count_here, reading_a);
                            end
                        end

                    // -------------------------------- counts at V_c and the trim levels
                    S_CAL_VC:
                        if (count_step()) begin
                            count_vc       <= reading_a;
                            level_overflow <= level_overflow | overflow_a;
                            k_code         <= -6'sd16;
                            state          <= S_CAL_LOW;
                            begin_count(SETTLE_CYCLES, TRIM_WINDOW);
                        end

                    S_CAL_LOW:
                        if (count_step()) begin
                            count_low      <= reading_a;
                            level_overflow <= level_overflow | overflow_a;
                            k_code         <= 6'sd16;
                            state          <= S_CAL_HIGH;
                            begin_count(SETTLE_CYCLES, TRIM_WINDOW);
                        end

                    S_CAL_HIGH:
                        if (count_step()) begin
                            count_high     <= reading_a;
                            level_overflow <= level_overflow | overflow_a;
                            k_code         <= '0;
                            state          <= S_DIVIDE;
                            divide_step    <= 2'd0;
                            timer          <= '0;
                        end

                    // -------------------------------- trim, preset and reciprocal
                    S_DIVIDE:
                        if (timer == 7'd0) begin
                            // Reach from the counts at the trim levels, never extrapolated. Two
                            // counts of one frequency differ by at most 1, so a difference under 2
                            // shows no fine gain.
                            if (level_overflow || 11'(count_high) < 11'(count_low) + 11'd2 ||
                                count_low > target_64 || count_high < target_64)
                                fail();
                            else
                                divide_start <= 1'b1;
                        end else if (divide_done) begin
                            case (divide_step)
                                2'd0: code_default <= quotient == 10'd0 ? 6'd1 : quotient[5:0];
                                2'd1: code_target  <= quotient == 10'd0 ? 6'd1 : quotient[5:0];
                                2'd2: k_code       <= error_negative ? -6'(limit_k(quotient)) : 6'(limit_k(quotient));
                                default: reciprocal <= quotient;
                            endcase
                            divide_step <= divide_step + 2'd1;
                            if (divide_step == 2'd3) begin
                                calibrated <= 1'b1;
                                from_cold  <= 1'b1;
                                begin_release();
                            end else begin
                                divide_start <= 1'b1;
                            end
                        end

                    // -------------------------------- phase-aligned release
                    // The ring stops on the request's third d2 edge, after out_buf's gate has
                    // shut. restart falls once it has stopped, the request is lifted, and
                    // restart rises on E0: the ring and both dividers start on that edge.
                    S_RELEASE: begin
                        clear_a <= 1'b1;
                        clear_b <= 1'b1;
                        if (timer == 7'd1) restart      <= 1'b0;
                        if (timer == 7'd2) stop_request <= 1'b0;
                        if (timer == 7'd3) begin
                            restart       <= 1'b1;
                            released      <= 1'b1;
                            state         <= S_TRACK;
                            timer         <= '0;
                            window_run    <= 1'b1;
                            window_select <= 1'b0;
                            clear_a       <= 1'b0;
                            window_seen   <= 1'b0;
                            good_before   <= 1'b0;
                            ever_locked   <= 1'b0;
                            wrong_windows <= '0;
                            phase_sum     <= '0;
                            anchor_age    <= 5'(FAIL_WINDOWS);
                        end
                    end

                    // -------------------------------- lock windows, from the release
                    S_TRACK: begin
                        if (timer == 7'(LOCK_WINDOW - 1)) begin
                            timer         <= '0;
                            window_select <= ~window_select;
                            window_seen   <= 1'b1;
                            if (window_select) clear_a <= 1'b0;
                            else               clear_b <= 1'b0;
                        end
                        if (timer == 7'(READ_CYCLES - 1) && window_seen) begin
                            count_last  <= window_count;
                            good_before <= window_good && !window_hit;
                            phase_sum   <= reanchor ? 8'sd0 : phase_next;
                            if (reanchor)
                                anchor_age <= '0;
                            else if (anchor_age != 5'(FAIL_WINDOWS))
                                anchor_age <= anchor_age + 5'd1;
                            if (window_qualified) begin
                                wrong_windows <= '0;
                                ever_locked   <= 1'b1;
                            end else if (window_wrong) begin
                                wrong_windows <= wrong_windows + 5'd1;
                                if (!window_good && anchor_age != 5'(FAIL_WINDOWS))
                                    start_cold();
                                else if (wrong_windows == 5'(FAIL_WINDOWS - 1)) begin
                                    if (from_cold && !ever_locked) fail();
                                    else start_cold();
                                end
                            end
                        end
                        if (timer == 7'(READ_CYCLES) && window_seen) begin
                            if (window_select) clear_a <= 1'b1;
                            else               clear_b <= 1'b1;
                        end
                    end

                    // -------------------------------- calibration failure: parked at V_c
                    S_FAIL: ;

                    // -------------------------------- standby, codes kept
                    S_STANDBY: begin
                        standby_ack <= !standby_level;
                        if (!standby_level && !standby_seen)
                            relock();
                    end

                    // -------------------------------- relock from the stored codes
                    S_NO_REF:
                        if (!lor)
                            relock();

                    S_WAKE: begin
                        clear_a <= 1'b1;
                        if (timer == 7'(WAKE_CYCLES - 1)) begin
                            state <= S_WAKE_COUNT;
                            begin_count(0, SEARCH_WINDOW);
                        end
                    end

                    S_WAKE_COUNT:
                        if (count_step()) begin
                            state      <= S_SECANT;
                            timer      <= '0;
                        end

                    S_SECANT:
                        if (timer == 7'd1) begin
                            if ((k_next > 12'sd16 || k_next < -12'sd16) && !band_moved &&
                                (k_next > 12'sd16 ? band_code != 4'd15 : band_code != 4'd0)) begin
                                // beyond the stored band's preset range: count again on its neighbour
                                band_code  <= k_next > 12'sd16 ? band_code + 4'd1 : band_code - 4'd1;
                                k_code     <= '0;
                                band_moved <= 1'b1;
                                state      <= S_WAKE;
                                timer      <= 7'(WAKE_CYCLES - SETTLE_CYCLES);
                            end else begin
                                k_code    <= k_next > 12'sd16 ? 6'sd16 : k_next < -12'sd16 ? -6'sd16 : 6'(k_next);
                                from_cold <= 1'b0;
                                begin_release();
                            end
                        end

                    default: state <= S_BIAS;
                endcase
            end
        end

    // ------------------------------------------------------------ steps
    function automatic logic [4:0] limit_k(input logic [9:0] magnitude);
        return magnitude > 10'(K_SPAN) ? 5'(K_SPAN) : magnitude[4:0];
    endfunction

    // settle, count over window_cycles, then read and clear; true on the read
    function automatic logic count_step();
        return phase == P_READ && timer == 7'(READ_CYCLES - 1);
    endfunction

    task automatic begin_count(input int settle, input int cycles);
        window_cycles <= 7'(cycles);
        window_select <= 1'b0;
        if (settle == 0) begin
            phase      <= P_COUNT;
            timer      <= '0;
            window_run <= 1'b1;
            clear_a    <= 1'b0;
        end else begin
            phase      <= P_SETTLE;
            timer      <= 7'(-settle);
            window_run <= 1'b0;
            clear_a    <= 1'b1;
        end
    endtask

    task automatic finish_search(input logic [3:0] found, input logic [9:0] here, input logic [9:0] above);
        // the neighbour above is taken where it is nearer the target; a tie keeps the lower band
        logic [9:0] off_here, off_above;
        off_here  = here > target_32 ? here - target_32 : target_32 - here;
        off_above = above > target_32 ? above - target_32 : target_32 - above;
        band_code <= (found != 4'd15 && off_above < off_here) ? found + 4'd1 : found;
        probe     <= '0;
        k_code    <= '0;
        state     <= S_CAL_VC;
        begin_count(SETTLE_CYCLES, TRIM_WINDOW);
    endtask

    // The ratio is taken from the pins at every cold start.
    task automatic start_cold();
        nsel_applied  <= nsel;
        cold_pending  <= 1'b0;
        level_overflow <= 1'b0;
        calibrated    <= 1'b0;
        cal_fail      <= 1'b0;
        released      <= 1'b0;
        stop_request  <= 1'b0;
        restart       <= 1'b1;
        clear_b       <= 1'b1;
        k_code        <= '0;
        here_known    <= 1'b0;
        if (band_override) begin
            band_code <= band_forced;
            state     <= S_CAL_VC;
            begin_count(SETTLE_CYCLES, TRIM_WINDOW);
        end else begin
            band_code  <= '0;
            probe      <= 4'd8;
            search_bit <= 4'd8;
            state      <= S_SEARCH;
            begin_count(SETTLE_CYCLES, SEARCH_WINDOW);
        end
    endtask

    // relock from the stored codes, or calibrate where there are none
    task automatic relock();
        if (calibrated && !cold_pending) begin
            state      <= S_WAKE;
            timer      <= '0;
            band_moved <= 1'b0;
        end else begin
            start_cold();
        end
    endtask

    // pump off and windows shut, the preset holding the stored k
    task automatic open_loop(input state_t next);
        state        <= next;
        released     <= 1'b0;
        window_run   <= 1'b0;
        stop_request <= 1'b0;
        restart      <= 1'b1;
        clear_a      <= 1'b1;
        clear_b      <= 1'b1;
    endtask

    task automatic begin_release();
        state        <= S_RELEASE;
        timer        <= '0;
        stop_request <= 1'b1;
        window_run   <= 1'b0;
        clear_a      <= 1'b1;
        clear_b      <= 1'b1;
    endtask

    task automatic fail();
        cal_fail   <= 1'b1;
        calibrated <= 1'b0;
        released   <= 1'b0;
        k_code     <= '0;
        window_run <= 1'b0;
        clear_a    <= 1'b1;
        clear_b    <= 1'b1;
        state      <= S_FAIL;
    endtask

    // ------------------------------------------------------------ lock
    // Set on the second of two consecutive windows that each read exactly 16 N with no
    // hit and the phase walk since the release at zero. Cleared by any other window, by a
    // mode change, and at once through lock_rst_n by lor, standby, the pump hold or a
    // phase hit.
    logic lock_read, lock_set, lock_clear, mode_change;

    assign mode_change = recalibrate || cold_pending || nsel != nsel_applied;
    assign lock_read   = state == S_TRACK && timer == 7'(READ_CYCLES - 1) && window_seen;
    assign lock_set    = lock_read && window_qualified && !mode_change;
    assign lock_clear  = state != S_TRACK || (lock_read && window_wrong) || mode_change;

    // Hit in the window. lock_rst_n sets it whenever it clears lock, and each window read
    // clears it, as does every cycle out of tracking. A window read with it set neither
    // qualifies nor opens a pair, so lock waits for two whole windows after the last wide
    // PFD pulse, by which time every 32-cycle count lies inside the settled phase.
    always_ff @(posedge clk or negedge lock_rst_n)
        if (!lock_rst_n)                          window_hit <= 1'b1;
        else if (lock_read || state != S_TRACK)  window_hit <= 1'b0;

    always_ff @(posedge clk or negedge lock_rst_n)
        if (!lock_rst_n)     lock <= 1'b0;
        else if (lock_clear) lock <= 1'b0;
        else if (lock_set)   lock <= 1'b1;

endmodule
