// ============================================================================
// pll_ctrl.sv        PLL sequencer, calibration, lock detector and registers
// ============================================================================

`timescale 1ns / 1ps

module pll_ctrl #(
    parameter logic [3:0] BAND_PRESET   = 4'd6,
    parameter bit         AUTO_CAL      = 1'b1,

    // Pump trim: target current at the nominal gain, and the DAC's lower
    // half (the upper half doubles the step)
    parameter int         ICP_TARGET_NA = 270000,
    parameter int         KVCO_NOMINAL  = 100,
    parameter int         ICP_BASE_NA   = 125000,
    parameter int         ICP_STEP_NA   = 5000
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       reg_good,
    input  logic       fb,
    input  logic       fbq,
    input  logic       win,
    output logic [3:0] band,
    output logic [5:0] icp_code,
    output logic [2:0] tap,
    output logic       tap_force,
    output logic       pfd_en,
    output logic       ldo_en,
    output logic       bias_en,
    output logic       locked,
    output logic       cal_fail,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata
);

    // ------------------------------------------------------------------------
    // Register map
    // ------------------------------------------------------------------------

    localparam logic [3:0] ADDR_CTRL      = 4'h0;
    localparam logic [3:0] ADDR_BAND      = 4'h1;
    localparam logic [3:0] ADDR_ICP       = 4'h2;
    localparam logic [3:0] ADDR_TAP       = 4'h3;
    localparam logic [3:0] ADDR_LOCKCNT   = 4'h4;
    localparam logic [3:0] ADDR_STATUS    = 4'h5;
    localparam logic [3:0] ADDR_FERR_LOW  = 4'h6;
    localparam logic [3:0] ADDR_FERR_HIGH = 4'h7;
    localparam logic [3:0] ADDR_KVCO      = 4'h8;
    localparam logic [3:0] ADDR_STATE     = 4'h9;

    // The search tap sits at 0.97 V, in the upper half of the flat part of
    // the varactor's gain (0.7 to 1.1 V at 27 C). The oscillator's drift at
    // a fixed control voltage is U-shaped with its minimum between 27 and
    // 66 C, so a loop calibrated near room temperature moves vctrl down
    // when it warms or cools, and at -40 C the gain falls below 0.7 V.
    localparam logic [2:0] TAP_SEARCH     = 3'd4;
    localparam logic [7:0] LOCKCNT_RESET  = 8'd128;

    // ------------------------------------------------------------------------
    // Sequencer timing, in clk cycles
    // ------------------------------------------------------------------------

    localparam int BIAS_CYCLES    = 32;     // 0.5 us for the bias to start
    localparam int GOOD_TIMEOUT   = 512;    // 8.2 us for the regulator
    localparam int BAND_SETTLE    = 24;     // bank switches after a band change
    localparam int TAP_SETTLE     = 48;     // vctrl through the tap switch and C1
    localparam int WINDOW_CYCLES  = 128;    // meter window, 1% above 10 MHz
    localparam int WINDOW_MAX     = 512;    // longest window for small errors

    // Feedback watchdog limit in clk cycles. The divided feedback changes
    // every 2 cycles at 125 MHz, and 7 quiet cycles mean fb is below 36 MHz.
    localparam logic [2:0] FB_QUIET_LIMIT = 3'd7;

    // ------------------------------------------------------------------------
    // Trim arithmetic
    // ------------------------------------------------------------------------

    // Errors are held in 1/16 MHz at the oscillator and the gain in
    // 1/16 MHz/V. The error is 8 times the step rate, 500 MHz x steps /
    // cycles, which is RATE_SCALE x steps / cycles in 1/16 MHz.
    localparam int RATE_SCALE     = 8000;
    localparam int KVCO_MIN       = 51;
    localparam int KVCO_MAX       = 208;

    localparam longint      TRIM_PRODUCT  = longint'(ICP_TARGET_NA) * KVCO_NOMINAL * 16;
    localparam int          TRIM_BITS     = $clog2(TRIM_PRODUCT + 1);
    localparam logic [31:0] TRIM_DIVIDEND = 32'(TRIM_PRODUCT << (32 - TRIM_BITS));

    // DAC: codes 0 to 31 give BASE + STEP x code, codes 32 to 63 give
    // UPPER + 2 STEP x (code - 32), where UPPER = BASE + 32 STEP. Each half
    // is rounded by an offset of half its own step, and the halves split
    // midway between codes 31 and 32.
    localparam int          ICP_UPPER_NA   = ICP_BASE_NA + 32 * ICP_STEP_NA;
    localparam logic [15:0] TRIM_STEP      = 16'(ICP_STEP_NA);
    localparam logic [15:0] TRIM_STEP_UP   = 16'(2 * ICP_STEP_NA);
    localparam logic [19:0] TRIM_OFFSET    = 20'(ICP_BASE_NA - ICP_STEP_NA / 2);
    localparam logic [19:0] TRIM_OFFSET_UP = 20'(ICP_UPPER_NA - ICP_STEP_NA);
    localparam logic [19:0] TRIM_SPLIT     = 20'(ICP_UPPER_NA - ICP_STEP_NA / 2);

    function automatic logic [5:0] nearest_code(input int current_na);
        int code;
        if (current_na < ICP_BASE_NA - ICP_STEP_NA / 2) code = 0;
        else if (current_na < ICP_UPPER_NA - ICP_STEP_NA / 2)
            code = (current_na - (ICP_BASE_NA - ICP_STEP_NA / 2)) / ICP_STEP_NA;
        else code = 32 + (current_na - (ICP_UPPER_NA - ICP_STEP_NA)) / (2 * ICP_STEP_NA);
        return (code > 63) ? 6'd63 : 6'(code);
    endfunction

    localparam logic [5:0]  ICP_NOMINAL    = nearest_code(ICP_TARGET_NA);

    // The gain is 7 x (1024 P + 10 M) / 10240 (see the fit below). A sum at
    // or above GAIN_LIMIT gives more than 255 MHz/V and is refused before
    // the division, so that 7 x sum fits the divider.
    localparam logic [31:0] GAIN_LIMIT    = 32'(10240 * 4096 / 7);

    // ------------------------------------------------------------------------
    // Sequencer states
    // ------------------------------------------------------------------------

    localparam logic [4:0] ST_RUN          = 5'd0;
    localparam logic [4:0] ST_BIAS         = 5'd1;
    localparam logic [4:0] ST_GOOD         = 5'd2;
    localparam logic [4:0] ST_APPLY        = 5'd3;
    localparam logic [4:0] ST_SETTLE       = 5'd4;
    localparam logic [4:0] ST_MEASURE      = 5'd5;
    localparam logic [4:0] ST_RATE         = 5'd6;
    localparam logic [4:0] ST_DECIDE       = 5'd7;
    localparam logic [4:0] ST_PICK         = 5'd8;
    localparam logic [4:0] ST_FIT_LOAD     = 5'd9;
    localparam logic [4:0] ST_FIT_FILL     = 5'd10;
    localparam logic [4:0] ST_FIT_SUMS     = 5'd11;
    localparam logic [4:0] ST_FIT_RATIO    = 5'd12;
    localparam logic [4:0] ST_FIT_PRODUCT  = 5'd13;
    localparam logic [4:0] ST_FIT_GAIN     = 5'd14;
    localparam logic [4:0] ST_FIT_CHECK    = 5'd15;
    localparam logic [4:0] ST_GAIN_WAIT    = 5'd16;
    localparam logic [4:0] ST_TRIM_CURRENT = 5'd17;
    localparam logic [4:0] ST_TRIM_CODE    = 5'd18;
    localparam logic [4:0] ST_CODE_WAIT    = 5'd19;
    localparam logic [4:0] ST_RELEASE      = 5'd20;
    localparam logic [4:0] ST_FAIL         = 5'd21;
    localparam logic [4:0] ST_TRIM_RANGE   = 5'd22;

    localparam logic [1:0] PHASE_BAND      = 2'd0;
    localparam logic [1:0] PHASE_NEIGHBOUR = 2'd1;
    localparam logic [1:0] PHASE_SEARCH    = 2'd2;
    localparam logic [1:0] PHASE_EXTRA     = 2'd3;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------------------
    // Asynchronous event capture
    // ------------------------------------------------------------------------

    // win can be a pulse shorter than 1 ns, so it clocks its own counter and
    // the count is synchronised below. A single toggle flop is not enough
    // because win can pulse once per reference cycle, twice per clk cycle,
    // and two flips alias to no change. The 3-bit Johnson count changes one
    // bit a step and repeats only after 6 pulses.
    logic [2:0] win_count;

    always_ff @(posedge win or negedge rst_n)
        if (!rst_n) win_count <= 3'b000;
        else        win_count <= {win_count[1:0], ~win_count[2]};

    // Divide fb by 8 so that its activity can be seen from clk. fb and clk
    // are locked at a 2:1 ratio, so an undivided sample never changes.
    logic [2:0] fb_count;

    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n) fb_count <= 3'd0;
        else        fb_count <= fb_count + 3'd1;

    // ------------------------------------------------------------------------
    // Synchronisers
    // ------------------------------------------------------------------------

    logic [1:0] win_level_sync;
    logic [2:0] win_count_meta;
    logic [2:0] win_count_sync;
    logic [1:0] fb_sync;
    logic [1:0] fbq_sync;
    logic [1:0] fb_div_sync;
    logic [1:0] reg_good_sync;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            win_level_sync <= 2'b00;
            win_count_meta <= 3'b000;
            win_count_sync <= 3'b000;
            fb_sync        <= 2'b00;
            fbq_sync       <= 2'b00;
            fb_div_sync    <= 2'b00;
            reg_good_sync  <= 2'b00;
        end else begin
            win_level_sync <= {win_level_sync[0], win};
            win_count_meta <= win_count;
            win_count_sync <= win_count_meta;
            fb_sync        <= {fb_sync[0],        fb};
            fbq_sync       <= {fbq_sync[0],       fbq};
            fb_div_sync    <= {fb_div_sync[0],    fb_count[2]};
            reg_good_sync  <= {reg_good_sync[0],  reg_good};
        end

    // ------------------------------------------------------------------------
    // Edge detection
    // ------------------------------------------------------------------------

    logic [2:0] win_count_last;
    logic       fbq_last;
    logic       fb_div_last;
    logic       win_seen;
    logic       fbq_moved;
    logic       fb_moved;
    logic       reg_good_now;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            win_count_last <= 3'b000;
            fbq_last       <= 1'b0;
            fb_div_last    <= 1'b0;
        end else begin
            win_count_last <= win_count_sync;
            fbq_last       <= fbq_sync[1];
            fb_div_last    <= fb_div_sync[1];
        end

    assign win_seen     = win_level_sync[1] | (win_count_sync != win_count_last);
    assign fbq_moved    = fbq_sync[1] ^ fbq_last;
    assign fb_moved     = fb_div_sync[1] ^ fb_div_last;
    assign reg_good_now = reg_good_sync[1];

    // ------------------------------------------------------------------------
    // Feedback watchdog
    // ------------------------------------------------------------------------

    logic [2:0] fb_quiet;
    logic       fb_active;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)                        fb_quiet <= FB_QUIET_LIMIT;
        else if (fb_moved)                   fb_quiet <= 3'd0;
        else if (fb_quiet != FB_QUIET_LIMIT) fb_quiet <= fb_quiet + 3'd1;

    assign fb_active = (fb_quiet != FB_QUIET_LIMIT);

    // ------------------------------------------------------------------------
    // Frequency meter
    // ------------------------------------------------------------------------

    // clk samples fb twice a reference period, so the sampled pair only
    // moves at the beat. fb leads fbq by a quarter period, and the pair
    // reads 10, 11, 01, 00 as the beat phase advances, which happens when
    // the oscillator is above 4 GHz. quadrant is that sequence as a count.
    // Above 500 MHz of error the pair can move two quadrants between samples;
    // such a jump is counted twice in the direction of the last single
    // step, so the count aliases only beyond 1 GHz.
    logic [1:0] quadrant;
    logic [1:0] quadrant_last;
    logic [1:0] quadrant_step;
    logic       step_down_last;
    logic       step_up;
    logic       step_down;
    logic       step_double;

    assign quadrant      = {~fb_sync[1], ~fb_sync[1] ^ fbq_sync[1]};
    assign quadrant_step = quadrant - quadrant_last;
    assign step_up       = (quadrant_step == 2'd1);
    assign step_down     = (quadrant_step == 2'd3);
    assign step_double   = (quadrant_step == 2'd2);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            quadrant_last  <= 2'd0;
            step_down_last <= 1'b0;
        end else begin
            quadrant_last <= quadrant;
            if (step_up || step_down) step_down_last <= step_down;
        end

    logic        meter_start;
    logic        meter_quick;
    logic        meter_running;
    logic        meter_done;
    logic [9:0]  meter_time;
    logic [9:0]  meter_first;
    logic [9:0]  meter_last;
    logic        meter_seen;
    logic        meter_first_double;
    logic [10:0] meter_steps;
    logic [10:0] meter_increment;
    logic        meter_enough;
    logic        meter_plenty;

    // A window ends at WINDOW_CYCLES once two net steps are seen, or else at
    // the first such step up to WINDOW_MAX, which resolves errors near 1 MHz
    // at the taps next to the lock point. A quick window, used where only
    // the sign matters, also ends at three net steps, and at WINDOW_CYCLES
    // in any case: fewer than two steps there (an error below about 8 MHz)
    // read as zero, which the band search takes as not above the target.
    // The band pair that it ends on then still holds that band, and the
    // neighbour compare measures it with a full window.
    assign meter_enough = ($signed(meter_steps) >= 11'sd2) || ($signed(meter_steps) <= -11'sd2);
    assign meter_plenty = ($signed(meter_steps) >= 11'sd3) || ($signed(meter_steps) <= -11'sd3);

    always_comb
        if (step_up)          meter_increment = 11'd1;
        else if (step_down)   meter_increment = -11'd1;
        else if (step_double) meter_increment = step_down_last ? -11'd2 : 11'd2;
        else                  meter_increment = 11'd0;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            meter_running <= 1'b0;
            meter_done    <= 1'b0;
            meter_time    <= 10'd0;
            meter_first   <= 10'd0;
            meter_last    <= 10'd0;
            meter_seen    <= 1'b0;
            meter_steps   <= 11'd0;
            meter_first_double <= 1'b0;
        end else begin
            meter_done <= 1'b0;
            if (meter_start) begin
                meter_running <= 1'b1;
                meter_time    <= 10'd0;
                meter_seen    <= 1'b0;
                meter_steps   <= 11'd0;
            end else if (meter_running) begin
                meter_time <= meter_time + 10'd1;
                if (meter_increment != 11'd0) begin
                    meter_steps <= meter_steps + meter_increment;
                    meter_last  <= meter_time;
                    if (!meter_seen) begin
                        meter_first        <= meter_time;
                        meter_first_double <= step_double;
                    end
                    meter_seen <= 1'b1;
                end
                if ((meter_time >= 10'(WINDOW_CYCLES) && (meter_enough || meter_quick)) ||
                    (meter_quick && meter_plenty) || meter_time == 10'(WINDOW_MAX)) begin
                    meter_running <= 1'b0;
                    meter_done    <= 1'b1;
                end
            end
        end

    logic        meter_negative;
    logic [9:0]  meter_magnitude;
    logic [9:0]  meter_span;
    logic [23:0] rate_dividend;

    assign meter_negative  = meter_steps[10];
    assign meter_magnitude = (meter_negative ? 10'(-meter_steps) : meter_steps[9:0])
                           - (meter_first_double ? 10'd2 : 10'd1);
    assign meter_span      = meter_last - meter_first;
    assign rate_dividend   = 24'(meter_magnitude * RATE_SCALE);

    // ------------------------------------------------------------------------
    // Divider
    // ------------------------------------------------------------------------

    // Shared non-restoring divider, one quotient bit a cycle, so that no
    // wide combinational divide sits in the 16 ns clk period. The sign of
    // the last partial remainder picks add or subtract, and the 18-bit sum
    // is split for carry select, because a ripple chain of 18 bits takes
    // most of the period at the slow corner. Each dividend is placed at the
    // top of divide_dividend and only divide_length bits are run, so the
    // quotient lands in the low bits.
    logic        divide_go;
    logic [5:0]  divide_length;
    logic [31:0] divide_dividend;
    logic [15:0] divide_divisor;
    logic        divide_busy;
    logic        divide_done;
    logic [5:0]  divide_count;
    logic [17:0] divide_remainder;
    logic [31:0] divide_quotient;
    logic [17:0] divide_shifted;
    logic [17:0] divide_operand;
    logic        divide_subtract;
    logic [9:0]  divide_low;
    logic [8:0]  divide_high_carry;
    logic [8:0]  divide_high_plain;
    logic [17:0] divide_next;

    assign divide_subtract   = !divide_remainder[17];
    assign divide_shifted    = {divide_remainder[16:0], divide_quotient[31]};
    assign divide_operand    = divide_subtract ? ~{2'd0, divide_divisor} : {2'd0, divide_divisor};
    assign divide_low        = {1'b0, divide_shifted[8:0]} + {1'b0, divide_operand[8:0]}
                             + {9'd0, divide_subtract};
    assign divide_high_plain = divide_shifted[17:9] + divide_operand[17:9];
    assign divide_high_carry = divide_shifted[17:9] + divide_operand[17:9] + 9'd1;
    assign divide_next       = {divide_low[9] ? divide_high_carry : divide_high_plain, divide_low[8:0]};

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            divide_busy      <= 1'b0;
            divide_done      <= 1'b0;
            divide_count     <= 6'd0;
            divide_remainder <= 18'd0;
            divide_quotient  <= 32'd0;
        end else begin
            divide_done <= 1'b0;
            if (divide_go) begin
                divide_busy      <= 1'b1;
                divide_count     <= divide_length;
                divide_remainder <= 18'd0;
                divide_quotient  <= divide_dividend;
            end else if (divide_busy) begin
                divide_remainder <= divide_next;
                divide_quotient  <= {divide_quotient[30:0], ~divide_next[17]};
                divide_count     <= divide_count - 6'd1;
                if (divide_count == 6'd1) begin
                    divide_busy <= 1'b0;
                    divide_done <= 1'b1;
                end
            end
        end

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    logic [3:0] band_write;
    logic [5:0] icp_write;
    logic       band_override;
    logic       icp_override;
    logic [7:0] lockcnt_reg;
    logic       start_request;
    logic       start_accept;
    logic       lol_clear;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            band_write    <= BAND_PRESET;
            icp_write     <= ICP_NOMINAL;
            band_override <= 1'b0;
            icp_override  <= 1'b0;
            lockcnt_reg   <= LOCKCNT_RESET;
            start_request <= 1'b0;
        end else begin
            if (start_accept) start_request <= 1'b0;
            if (we)
                case (addr)
                    ADDR_CTRL: begin
                        if (wdata[0]) start_request <= 1'b1;
                        band_override <= wdata[1];
                        icp_override  <= wdata[2];
                    end
                    ADDR_BAND:    band_write  <= wdata[3:0];
                    ADDR_ICP:     icp_write   <= wdata[5:0];
                    ADDR_LOCKCNT: lockcnt_reg <= wdata;
                    default:      ;
                endcase
        end

    assign lol_clear = we && (addr == ADDR_STATUS) && wdata[1];

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    logic [4:0]  state;
    logic [1:0]  phase;
    logic [9:0]  wait_count;
    logic [3:0]  band_seq;
    logic [5:0]  icp_seq;
    logic        trim_upper;
    logic [19:0] trim_excess;
    logic [2:0]  tap_seq;
    logic        force_seq;
    logic        pfd_en_reg;
    logic        ldo_en_reg;
    logic        bias_en_reg;
    logic        cal_fail_reg;
    logic [1:0]  search_bit;
    logic [3:0]  band_known;
    logic [15:0] error_known;
    logic        search_down;
    logic [2:0]  bracket;
    logic [15:0] error_now;

    // Tap errors are kept by tap number modulo 4. The fit reads the four
    // consecutive taps around the bracket, and the search walks towards it
    // from the search tap, so a tap outside those four shares a slot only
    // with one that is measured after it.
    logic [15:0] tap_error [4];
    logic [7:0]  tap_valid;
    logic [11:0] kvco_fine;

    // Fit registers
    logic [15:0] fit_below;
    logic [15:0] fit_low;
    logic [15:0] fit_high;
    logic [15:0] fit_above;
    logic [16:0] fit_outer_diff;
    logic [16:0] fit_outer_sum;
    logic [16:0] fit_inner_sum;
    logic [15:0] fit_inner_diff;
    logic [17:0] fit_centre_diff;
    logic        fit_on_tap;
    logic [19:0] fit_p;
    logic [18:0] fit_q;
    logic        fit_s_negative;
    logic [8:0]  fit_ratio;
    logic [3:0]  fit_bit;
    logic [27:0] fit_product;
    logic [31:0] fit_sum;

    // Magnitudes for the neighbour compare
    logic [15:0] error_now_magnitude;
    logic [15:0] error_known_magnitude;

    assign error_now_magnitude   = error_now[15]   ? -error_now   : error_now;
    assign error_known_magnitude = error_known[15] ? -error_known : error_known;

    // Fit sums. The four taps lo-1, lo, lo+1 and lo+2 sit at w = -3, -1, 1
    // and 3, and the least-squares quadratic e = a + b w + c w^2 has
    // b = P / 20 with P = 3 (e3 - e0) + (e2 - e1), and c = Q / 16 with
    // Q = (e0 + e3) - (e1 + e2). The lock point by linear interpolation
    // between lo and lo+1 is w0 = -S / D with S = e1 + e2 and D = e2 - e1.
    // A tap is 1/7 V, so K = 14 (b + 2 c w0) = 0.7 P + 1.75 Q w0.
    logic signed [17:0] fit_e0;
    logic signed [17:0] fit_e1;
    logic signed [17:0] fit_e2;
    logic signed [17:0] fit_e3;
    logic signed [16:0] sum_s;
    logic        [15:0] sum_d;
    logic        [16:0] sum_s_magnitude;
    logic signed [19:0] sum_p;
    logic signed [18:0] sum_q;

    assign fit_e0          = 18'($signed(fit_below));
    assign fit_e1          = 18'($signed(fit_low));
    assign fit_e2          = 18'($signed(fit_high));
    assign fit_e3          = 18'($signed(fit_above));
    assign sum_s           = 17'(fit_e1 + fit_e2);
    assign sum_d           = 16'(fit_e2 - fit_e1);
    assign sum_s_magnitude = fit_s_negative ? 17'(-fit_inner_sum) : fit_inner_sum;

    // P and Q from the partial sums registered in ST_FIT_SUMS, with the
    // sign of w0 put on Q
    assign sum_p = (20'($signed(fit_outer_diff)) <<< 1) + 20'($signed(fit_outer_diff)) + 20'($signed(fit_inner_diff));
    assign sum_q = fit_s_negative ? 19'($signed(fit_outer_sum)) - 19'($signed(fit_inner_sum))
                                  : 19'($signed(fit_inner_sum)) - 19'($signed(fit_outer_sum));

    // A zero reading at lo puts the lock point on that tap within the
    // meter's resolution, which is too coarse for the fit. The gain is then
    // the central difference 3.5 (e2 - e0), which does not use that reading,
    // and P = 5 (e2 - e0) with Q = 0 gives it.
    logic signed [19:0] centre_p;

    assign centre_p = (20'($signed(fit_centre_diff)) <<< 2) + 20'($signed(fit_centre_diff));

    // Quadratic extrapolation for a missing end tap
    logic [15:0] extrapolate_below;
    logic [15:0] extrapolate_above;

    assign extrapolate_below = 16'(18'sd3 * (fit_e1 - fit_e2) + fit_e3);
    assign extrapolate_above = 16'(18'sd3 * (fit_e2 - fit_e1) + fit_e0);

    // Gain sum X = 1024 P + 10 M, with M = Q w0 x 256. The sign of w0 is
    // put on Q before the product.
    logic signed [31:0] gain_sum;
    logic signed [31:0] product_signed;

    assign product_signed = 32'($signed(fit_product));
    assign gain_sum       = (32'($signed(fit_p)) <<< 10) + (product_signed <<< 3) + (product_signed <<< 1);

    // Tap bookkeeping
    logic [2:0]  tap_step;
    logic        tap_at_end;
    logic        bracket_found;

    assign tap_step      = search_down ? tap_seq - 3'd1 : tap_seq + 3'd1;
    assign tap_at_end    = search_down ? (tap_seq == 3'd0) : (tap_seq == 3'd7);
    assign bracket_found = search_down ? ($signed(error_now) <= 16'sd0) : ($signed(error_now) > 16'sd0);

    logic running;
    assign running = (state == ST_RUN);
    assign start_accept = start_request && running;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state          <= AUTO_CAL ? ST_BIAS : ST_RUN;
            phase          <= PHASE_BAND;
            wait_count     <= 10'd0;
            band_seq       <= BAND_PRESET;
            icp_seq        <= ICP_NOMINAL;
            trim_upper     <= 1'b0;
            trim_excess    <= 20'd0;
            tap_seq        <= TAP_SEARCH;
            force_seq      <= 1'b0;
            pfd_en_reg     <= !AUTO_CAL;
            ldo_en_reg     <= !AUTO_CAL;
            bias_en_reg    <= !AUTO_CAL;
            cal_fail_reg   <= 1'b0;
            search_bit     <= 2'd3;
            band_known     <= BAND_PRESET;
            error_known    <= 16'd0;
            search_down    <= 1'b0;
            bracket        <= 3'd0;
            error_now      <= 16'd0;
            tap_valid      <= 8'd0;
            kvco_fine      <= 12'd0;
            fit_below      <= 16'd0;
            fit_low        <= 16'd0;
            fit_high       <= 16'd0;
            fit_above      <= 16'd0;
            fit_outer_diff <= 17'd0;
            fit_outer_sum  <= 17'd0;
            fit_inner_sum  <= 17'd0;
            fit_inner_diff <= 16'd0;
            fit_centre_diff <= 18'd0;
            fit_on_tap     <= 1'b0;
            fit_p          <= 20'd0;
            fit_q          <= 19'd0;
            fit_s_negative <= 1'b0;
            fit_ratio      <= 9'd0;
            fit_bit        <= 4'd0;
            fit_product    <= 28'd0;
            fit_sum        <= 32'd0;
            meter_start    <= 1'b0;
            meter_quick    <= 1'b0;
            divide_go      <= 1'b0;
            divide_dividend <= 32'd0;
            divide_length   <= 6'd0;
            divide_divisor  <= 16'd0;
            for (int i = 0; i < 4; i++) tap_error[i] <= 16'd0;
        end else begin
            meter_start <= 1'b0;
            divide_go   <= 1'b0;

            case (state)

                // Closed loop
                ST_RUN:
                    if (start_accept) begin
                        cal_fail_reg <= 1'b0;
                        wait_count   <= 10'd0;
                        state        <= ST_BIAS;
                    end

                // Start-up
                ST_BIAS: begin
                    bias_en_reg <= 1'b1;
                    pfd_en_reg  <= 1'b0;
                    wait_count  <= wait_count + 10'd1;
                    if (wait_count == 10'(BIAS_CYCLES - 1)) begin
                        wait_count <= 10'd0;
                        state      <= ST_GOOD;
                    end
                end

                ST_GOOD: begin
                    ldo_en_reg <= 1'b1;
                    wait_count <= wait_count + 10'd1;
                    if (reg_good_now) begin
                        force_seq <= 1'b1;
                        tap_seq   <= TAP_SEARCH;
                        if (band_override) begin
                            // Band given: measure it once at the search tap
                            band_seq    <= band_write;
                            band_known  <= band_write;
                            error_known <= 16'h7fff;
                            phase       <= PHASE_NEIGHBOUR;
                        end else begin
                            band_seq   <= 4'b1000;
                            search_bit <= 2'd3;
                            phase      <= PHASE_BAND;
                        end
                        state <= ST_APPLY;
                    end else if (wait_count == 10'(GOOD_TIMEOUT - 1)) begin
                        state <= ST_FAIL;
                    end
                end

                // One measurement at the current band and tap
                ST_APPLY: begin
                    wait_count <= 10'd0;
                    state      <= ST_SETTLE;
                end

                ST_SETTLE: begin
                    wait_count <= wait_count + 10'd1;
                    if (wait_count == ((phase == PHASE_SEARCH || phase == PHASE_EXTRA) ?
                                       10'(TAP_SETTLE - 1) : 10'(BAND_SETTLE - 1))) begin
                        meter_start <= 1'b1;
                        meter_quick <= (phase == PHASE_BAND) && (search_bit != 2'd0);
                        state       <= ST_MEASURE;
                    end
                end

                // A quick window gives only the sign, as 1/16 MHz
                ST_MEASURE:
                    if (meter_done) begin
                        if (meter_enough && meter_quick) begin
                            error_now <= meter_negative ? -16'd1 : 16'd1;
                            state     <= ST_DECIDE;
                        end else if (meter_enough) begin
                            divide_dividend <= {rate_dividend, 8'd0};
                            divide_length   <= 6'd24;
                            divide_divisor  <= {6'd0, meter_span};
                            divide_go       <= 1'b1;
                            state           <= ST_RATE;
                        end else begin
                            error_now <= 16'd0;
                            state     <= ST_DECIDE;
                        end
                    end

                ST_RATE:
                    if (divide_done) begin
                        error_now <= meter_negative ? -divide_quotient[15:0] : divide_quotient[15:0];
                        state     <= ST_DECIDE;
                    end

                // Band search, neighbour compare and tap search
                ST_DECIDE:
                    case (phase)
                        PHASE_BAND: begin
                            if ($signed(error_now) <= 16'sd0) band_seq[search_bit] <= 1'b0;
                            if (search_bit != 2'd0) begin
                                band_seq[search_bit - 2'd1] <= 1'b1;
                                search_bit <= search_bit - 2'd1;
                                state      <= ST_APPLY;
                            end else begin
                                // The last trial band and its error are kept,
                                // and the band on the other side of the sign
                                // change is measured next.
                                band_known  <= band_seq;
                                error_known <= error_now;
                                if ($signed(error_now) > 16'sd0) begin
                                    if (band_seq == 4'd15) begin
                                        state <= ST_PICK;
                                        phase <= PHASE_NEIGHBOUR;
                                    end else begin
                                        band_seq <= band_seq + 4'd1;
                                        phase    <= PHASE_NEIGHBOUR;
                                        state    <= ST_APPLY;
                                    end
                                end else begin
                                    band_seq <= band_seq - 4'd1;
                                    phase    <= PHASE_NEIGHBOUR;
                                    state    <= ST_APPLY;
                                end
                            end
                        end

                        PHASE_NEIGHBOUR: begin
                            if (error_now_magnitude >= error_known_magnitude) begin
                                band_seq  <= band_known;
                                error_now <= error_known;
                            end
                            state <= ST_PICK;
                        end

                        PHASE_SEARCH: begin
                            tap_error[tap_seq[1:0]] <= error_now;
                            tap_valid[tap_seq] <= 1'b1;
                            if (bracket_found) begin
                                bracket <= search_down ? tap_seq : tap_seq - 3'd1;
                                phase   <= PHASE_EXTRA;
                                state   <= ST_PICK;
                            end else if (tap_at_end) begin
                                state <= ST_FAIL;
                            end else begin
                                tap_seq <= tap_step;
                                state   <= ST_APPLY;
                            end
                        end

                        default: begin
                            tap_error[tap_seq[1:0]] <= error_now;
                            tap_valid[tap_seq] <= 1'b1;
                            state              <= ST_PICK;
                        end
                    endcase

                // Next tap to measure
                ST_PICK:
                    if (phase == PHASE_NEIGHBOUR) begin
                        // The chosen band's error at the search tap starts
                        // the tap search.
                        tap_error[TAP_SEARCH[1:0]] <= error_now;
                        tap_valid   <= 8'd1 << TAP_SEARCH;
                        search_down <= ($signed(error_now) > 16'sd0);
                        tap_seq     <= ($signed(error_now) > 16'sd0) ? TAP_SEARCH - 3'd1 : TAP_SEARCH + 3'd1;
                        phase       <= PHASE_SEARCH;
                        state       <= ST_APPLY;
                    end else if (bracket != 3'd0 && !tap_valid[bracket - 3'd1]) begin
                        tap_seq <= bracket - 3'd1;
                        state   <= ST_APPLY;
                    end else if (bracket < 3'd6 && !tap_valid[bracket + 3'd2]) begin
                        tap_seq <= bracket + 3'd2;
                        state   <= ST_APPLY;
                    end else begin
                        state <= ST_FIT_LOAD;
                    end

                // Gain fit
                ST_FIT_LOAD: begin
                    fit_below <= (bracket != 3'd0) ? tap_error[bracket[1:0] - 2'd1] : 16'd0;
                    fit_low   <= tap_error[bracket[1:0]];
                    fit_high  <= tap_error[bracket[1:0] + 2'd1];
                    fit_above <= (bracket < 3'd6) ? tap_error[bracket[1:0] + 2'd2] : 16'd0;
                    state     <= ST_FIT_FILL;
                end

                ST_FIT_FILL: begin
                    if (bracket == 3'd0) fit_below <= extrapolate_below;
                    if (bracket == 3'd6) fit_above <= extrapolate_above;
                    fit_inner_sum  <= sum_s;
                    fit_s_negative <= sum_s[16];
                    state          <= ST_FIT_SUMS;
                end

                ST_FIT_SUMS: begin
                    fit_outer_diff  <= 17'(fit_e3 - fit_e0);
                    fit_outer_sum   <= 17'(fit_e0 + fit_e3);
                    fit_inner_diff  <= sum_d;
                    fit_centre_diff <= 18'(fit_e2 - fit_e0);
                    fit_on_tap      <= (fit_low == 16'd0);
                    divide_dividend <= {sum_s_magnitude, 8'd0, 7'd0};
                    divide_length   <= 6'd25;
                    divide_divisor  <= sum_d;
                    divide_go       <= 1'b1;
                    state           <= ST_FIT_RATIO;
                end

                ST_FIT_RATIO:
                    if (divide_done) begin
                        fit_ratio   <= divide_quotient[8:0];
                        fit_bit     <= 4'd0;
                        fit_p       <= fit_on_tap ? centre_p : sum_p;
                        fit_q       <= fit_on_tap ? 19'd0    : sum_q;
                        fit_product <= 28'd0;
                        state       <= ST_FIT_PRODUCT;
                    end

                // Q x ratio by shift and add, most significant bit first
                ST_FIT_PRODUCT: begin
                    fit_product <= (fit_product << 1) + (fit_ratio[8] ? 28'($signed(fit_q)) : 28'd0);
                    fit_ratio   <= fit_ratio << 1;
                    fit_bit     <= fit_bit + 4'd1;
                    if (fit_bit == 4'd8) state <= ST_FIT_GAIN;
                end

                ST_FIT_GAIN: begin
                    fit_sum <= gain_sum;
                    state   <= ST_FIT_CHECK;
                end

                ST_FIT_CHECK: begin
                    if ($signed(fit_sum) <= 32'sd0 || $signed(fit_sum) >= $signed(GAIN_LIMIT)) begin
                        kvco_fine <= ($signed(fit_sum) <= 32'sd0) ? 12'd0 : 12'hfff;
                        state     <= ST_FAIL;
                    end else begin
                        divide_dividend <= ((fit_sum << 3) - fit_sum) << 6;
                        divide_length   <= 6'd26;
                        divide_divisor  <= 16'd10240;
                        divide_go       <= 1'b1;
                        state           <= ST_GAIN_WAIT;
                    end
                end

                ST_GAIN_WAIT:
                    if (divide_done) begin
                        kvco_fine <= divide_quotient[11:0];
                        if (divide_quotient < 32'(KVCO_MIN * 16 - 8) || divide_quotient >= 32'(KVCO_MAX * 16 + 8)) begin
                            state <= ST_FAIL;
                        end else begin
                            divide_dividend <= TRIM_DIVIDEND;
                            divide_length   <= 6'(TRIM_BITS);
                            divide_divisor  <= divide_quotient[15:0];
                            divide_go       <= 1'b1;
                            state           <= ST_TRIM_CURRENT;
                        end
                    end

                // Pump code from the target current
                // The target current in nA stays in the quotient register
                ST_TRIM_CURRENT:
                    if (divide_done) state <= ST_TRIM_CODE;

                // The current above the half's offset is registered first,
                // so that the compare and subtraction stay out of the
                // dividend's load.
                ST_TRIM_CODE:
                    if (divide_quotient[19:0] < TRIM_OFFSET) begin
                        icp_seq <= 6'd0;
                        state   <= ST_RELEASE;
                    end else begin
                        trim_upper  <= (divide_quotient[19:0] >= TRIM_SPLIT);
                        trim_excess <= (divide_quotient[19:0] >= TRIM_SPLIT) ? divide_quotient[19:0] - TRIM_OFFSET_UP
                                                                             : divide_quotient[19:0] - TRIM_OFFSET;
                        state       <= ST_TRIM_RANGE;
                    end

                ST_TRIM_RANGE: begin
                    divide_dividend <= {trim_excess, 12'd0};
                    divide_length   <= 6'd20;
                    divide_divisor  <= trim_upper ? TRIM_STEP_UP : TRIM_STEP;
                    divide_go       <= 1'b1;
                    state           <= ST_CODE_WAIT;
                end

                ST_CODE_WAIT:
                    if (divide_done) begin
                        if (trim_upper) icp_seq <= (divide_quotient > 32'd31) ? 6'd63 : {1'b1, divide_quotient[4:0]};
                        else            icp_seq <= (divide_quotient > 32'd31) ? 6'd31 : {1'b0, divide_quotient[4:0]};
                        state <= ST_RELEASE;
                    end

                // Close the loop
                ST_RELEASE: begin
                    force_seq  <= 1'b0;
                    pfd_en_reg <= 1'b1;
                    state      <= ST_RUN;
                end

                // Calibration that cannot succeed closes the loop on the band
                // in use with the nominal pump code.
                ST_FAIL: begin
                    cal_fail_reg <= 1'b1;
                    icp_seq      <= ICP_NOMINAL;
                    force_seq    <= 1'b0;
                    pfd_en_reg   <= 1'b1;
                    ldo_en_reg   <= 1'b1;
                    state        <= ST_RUN;
                end

                default: state <= ST_FAIL;
            endcase
        end

    // ------------------------------------------------------------------------
    // Lock detector
    // ------------------------------------------------------------------------

    // In lock, win must persist for WIN_LOSS_CYCLES clk cycles before lock is
    // dropped. A 300 ps phase step raises win for a cycle or two while the
    // loop pulls it back, because the window ends only a few hundred ps after
    // the detector's reset pulse; a real frequency error holds it high. Lock
    // itself still needs LOCKCNT cycles with no win at all.
    localparam logic [2:0] WIN_LOSS_CYCLES = 3'd4;

    logic [7:0] clean_count;
    logic       clean;
    logic [2:0] win_run;
    logic       lost;
    logic       lock_seen;
    logic       lol;

    assign clean = !win_seen && !fbq_moved && fb_active;
    assign lost  = fbq_moved || !fb_active || (win_run == WIN_LOSS_CYCLES);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)                             win_run <= 3'd0;
        else if (!win_seen)                       win_run <= 3'd0;
        else if (win_run != WIN_LOSS_CYCLES)      win_run <= win_run + 3'd1;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            clean_count <= 8'd0;
            lock_seen   <= 1'b0;
        end else if (!running || cal_fail_reg || (lock_seen ? lost : !clean)) begin
            clean_count <= 8'd0;
            lock_seen   <= 1'b0;
        end else if (!lock_seen) begin
            if (clean_count + 8'd1 >= lockcnt_reg) lock_seen   <= 1'b1;
            else                                   clean_count <= clean_count + 8'd1;
        end

    // A loss of lock in the same cycle as the clear wins, so that no event
    // is dropped.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)                     lol <= 1'b0;
        else if (lock_seen && lost)       lol <= 1'b1;
        else if (lol_clear)               lol <= 1'b0;

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    assign band      = band_override ? band_write : band_seq;
    assign icp_code  = icp_override  ? icp_write  : icp_seq;
    assign tap       = tap_seq;
    assign tap_force = force_seq;
    assign pfd_en    = pfd_en_reg;
    assign ldo_en    = ldo_en_reg;
    assign bias_en   = bias_en_reg;
    assign locked    = lock_seen;
    assign cal_fail  = cal_fail_reg;

    // ------------------------------------------------------------------------
    // Read port
    // ------------------------------------------------------------------------

    logic [8:0] kvco_rounded;
    logic [7:0] kvco_read;

    assign kvco_rounded = 9'((13'(kvco_fine) + 13'd8) >> 4);
    assign kvco_read    = kvco_rounded[8] ? 8'd255 : kvco_rounded[7:0];

    logic [7:0] error_low;
    logic [7:0] error_high;

    assign {error_high, error_low} = 16'($signed(error_now + 16'd8) >>> 4);

    always_comb
        case (addr)
            ADDR_CTRL:      rdata = {5'd0, icp_override, band_override, start_request};
            ADDR_BAND:      rdata = {4'd0, band};
            ADDR_ICP:       rdata = {2'd0, icp_code};
            ADDR_TAP:       rdata = {tap_force, 4'd0, tap};
            ADDR_LOCKCNT:   rdata = lockcnt_reg;
            ADDR_STATUS:    rdata = {2'd0, fb_active, reg_good_now, !running, cal_fail_reg, lol, locked};
            ADDR_FERR_LOW:  rdata = error_low;
            ADDR_FERR_HIGH: rdata = error_high;
            ADDR_KVCO:      rdata = kvco_read;
            ADDR_STATE:     rdata = {3'd0, state};
            default:        rdata = 8'd0;
        endcase

endmodule
