// ----------------------------------------------------------------------------
// registers.sv: register port in the reference domain
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        we,
    output logic [7:0]  rdata,

    // control
    output logic        recalibrate,      // one cycle
    output logic        band_override,
    output logic        trim_override,
    output logic        hold_until_lock,
    output logic [3:0]  band_forced,
    output logic [5:0]  trim_forced,
    output logic [12:0] target,

    // read-back
    input  logic        lock,
    input  logic        lor,
    input  logic        cal_fail,
    input  logic        calibrated,
    input  logic [3:0]  band,
    input  logic [5:0]  trim,
    input  logic [5:0]  preset,
    input  logic [9:0]  count,
    input  logic [4:0]  state,
    input  logic [9:0]  difference
);

    localparam logic [3:0] CONTROL   = 4'd0,
                           BAND_OVR  = 4'd1,
                           TRIM_OVR  = 4'd2,
                           TARGET_LO = 4'd3,
                           TARGET_HI = 4'd4,
                           STATUS    = 4'd8,
                           BAND      = 4'd9,
                           TRIM      = 4'd10,
                           PRESET    = 4'd11,
                           COUNT_LO  = 4'd12,
                           COUNT_HI  = 4'd13,
                           STATE     = 4'd14,
                           DIFF      = 4'd15;

    localparam logic [12:0] TARGET_DEFAULT = 13'd1438;

    // writes
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            recalibrate     <= 1'b0;
            band_override   <= 1'b0;
            trim_override   <= 1'b0;
            hold_until_lock <= 1'b1;
            band_forced     <= '0;
            trim_forced     <= '0;
            target          <= TARGET_DEFAULT;
        end else begin
            recalibrate <= 1'b0;
            if (we)
                case (addr)
                    // A recalibrate write is a command alone and leaves the other bits, so
                    // that it cannot clear the hold bit or move an override.
                    CONTROL:
                        if (wdata[0]) begin
                            recalibrate <= 1'b1;
                        end else begin
                            band_override   <= wdata[1];
                            trim_override   <= wdata[2];
                            hold_until_lock <= wdata[3];
                        end
                    BAND_OVR:  band_forced   <= wdata[3:0];
                    TRIM_OVR:  trim_forced   <= wdata[5:0];
                    TARGET_LO: target[7:0]   <= wdata;
                    TARGET_HI: target[12:8]  <= wdata[4:0];
                    default: ;
                endcase
        end

    // reads
    logic [7:0] target_low, count_low, difference_byte;
    logic [4:0] target_high;
    logic [1:0] count_high;

    assign target_low      = target[7:0];
    assign target_high     = target[12:8];
    assign count_low       = count[7:0];
    assign count_high      = count[9:8];
    assign difference_byte = difference > 10'd255 ? 8'd255 : difference[7:0];

    always_comb
        case (addr)
            CONTROL:   rdata = {4'd0, hold_until_lock, trim_override, band_override, 1'b0};
            BAND_OVR:  rdata = {4'd0, band_forced};
            TRIM_OVR:  rdata = {2'd0, trim_forced};
            TARGET_LO: rdata = target_low;
            TARGET_HI: rdata = {3'd0, target_high};
            STATUS:    rdata = {4'd0, calibrated, cal_fail, lor, lock};
            BAND:      rdata = {4'd0, band};
            TRIM:      rdata = {2'd0, trim};
            PRESET:    rdata = {2'd0, preset};
            COUNT_LO:  rdata = count_low;
            COUNT_HI:  rdata = {6'd0, count_high};
            STATE:     rdata = {3'd0, state};
            DIFF:      rdata = difference_byte;
            default:   rdata = 8'd0;
        endcase

endmodule
