// ============================================================================
// pll_ctrl.sv        PLL register block and lock detector
// ============================================================================

`timescale 1ns / 1ps

module pll_ctrl #(
    parameter logic [3:0] BAND_PRESET = 4'd6,
    // The sequencer that reads AUTO_CAL is not present yet.
    /* verilator lint_off UNUSEDPARAM */
    parameter bit         AUTO_CAL    = 1'b1
    /* verilator lint_on UNUSEDPARAM */
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       reg_good,
    input  logic       fb,
    input  logic       fbq,
    input  logic       win,
    output logic [3:0] band,
    output logic [4:0] icp_code,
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

    localparam logic [3:0] ADDR_CTRL       = 4'h0;
    localparam logic [3:0] ADDR_BAND       = 4'h1;
    localparam logic [3:0] ADDR_ICP        = 4'h2;
    localparam logic [3:0] ADDR_TAP        = 4'h3;
    localparam logic [3:0] ADDR_LOCKCNT    = 4'h4;
    localparam logic [3:0] ADDR_STATUS     = 4'h5;
    localparam logic [3:0] ADDR_FERR_LOW   = 4'h6;
    localparam logic [3:0] ADDR_FERR_HIGH  = 4'h7;

    localparam logic [4:0] ICP_RESET       = 5'd11;
    localparam logic [2:0] TAP_RESET       = 3'd3;
    localparam logic [7:0] LOCKCNT_RESET   = 8'd128;

    // Feedback watchdog limit in clk cycles. The divided feedback changes
    // every 2 cycles at 125 MHz, and 7 quiet cycles mean fb is below 36 MHz.
    localparam logic [2:0] FB_QUIET_LIMIT  = 3'd7;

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
    logic [1:0] fbq_sync;
    logic [1:0] fb_div_sync;
    logic [1:0] reg_good_sync;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            win_level_sync  <= 2'b00;
            win_count_meta  <= 3'b000;
            win_count_sync  <= 3'b000;
            fbq_sync        <= 2'b00;
            fb_div_sync     <= 2'b00;
            reg_good_sync   <= 2'b00;
        end else begin
            win_level_sync  <= {win_level_sync[0],  win};
            win_count_meta  <= win_count;
            win_count_sync  <= win_count_meta;
            fbq_sync        <= {fbq_sync[0],        fbq};
            fb_div_sync     <= {fb_div_sync[0],     fb_count[2]};
            reg_good_sync   <= {reg_good_sync[0],   reg_good};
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
    // Registers
    // ------------------------------------------------------------------------

    logic [3:0] band_reg;
    logic [4:0] icp_reg;
    logic [2:0] tap_reg;
    logic       force_reg;
    logic [7:0] lockcnt_reg;
    logic       lol_clear;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            band_reg    <= BAND_PRESET;
            icp_reg     <= ICP_RESET;
            tap_reg     <= TAP_RESET;
            force_reg   <= 1'b0;
            lockcnt_reg <= LOCKCNT_RESET;
        end else if (we) begin
            case (addr)
                ADDR_BAND:    band_reg             <= wdata[3:0];
                ADDR_ICP:     icp_reg              <= wdata[4:0];
                ADDR_TAP:     {force_reg, tap_reg} <= {wdata[7], wdata[2:0]};
                ADDR_LOCKCNT: lockcnt_reg          <= wdata;
                default:      ;
            endcase
        end

    assign lol_clear = we && (addr == ADDR_CTRL) && wdata[1];

    // ------------------------------------------------------------------------
    // Lock detector
    // ------------------------------------------------------------------------

    logic [7:0] clean_count;
    logic       clean;
    logic       lol;

    assign clean = !win_seen && !fbq_moved && fb_active;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            clean_count <= 8'd0;
            locked      <= 1'b0;
        end else if (!clean) begin
            clean_count <= 8'd0;
            locked      <= 1'b0;
        end else if (!locked) begin
            if (clean_count + 8'd1 >= lockcnt_reg) locked      <= 1'b1;
            else                                   clean_count <= clean_count + 8'd1;
        end

    // A loss of lock in the same cycle as the clear wins, so that no event
    // is dropped.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)              lol <= 1'b0;
        else if (locked && !clean) lol <= 1'b1;
        else if (lol_clear)        lol <= 1'b0;

    // ------------------------------------------------------------------------
    // Read port
    // ------------------------------------------------------------------------

    // The frequency meter is not present, so both error registers read 0.
    always_comb
        case (addr)
            ADDR_BAND:      rdata = {4'd0, band_reg};
            ADDR_ICP:       rdata = {3'd0, icp_reg};
            ADDR_TAP:       rdata = {force_reg, 4'd0, tap_reg};
            ADDR_LOCKCNT:   rdata = lockcnt_reg;
            ADDR_STATUS:    rdata = {3'd0, fb_active, reg_good_now, cal_fail, lol, locked};
            ADDR_FERR_LOW,
            ADDR_FERR_HIGH: rdata = 8'd0;
            default:        rdata = 8'd0;
        endcase

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    // The calibration sequencer is not present, so the enables are tied to
    // the values that leave the loop running closed.
    assign band      = band_reg;
    assign icp_code  = icp_reg;
    assign tap       = tap_reg;
    assign tap_force = force_reg;
    assign pfd_en    = 1'b1;
    assign ldo_en    = 1'b1;
    assign bias_en   = 1'b1;
    assign cal_fail  = 1'b0;

endmodule
