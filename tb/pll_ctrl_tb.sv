// ============================================================================
// pll_ctrl_tb.sv        self-checking pll_ctrl bench around an oscillator model
// ============================================================================

`timescale 1ns / 1ps

module pll_ctrl_tb;

    // ------------------------------------------------------------------------
    // Register map
    // ------------------------------------------------------------------------

    localparam logic [3:0] CTRL      = 4'h0;
    localparam logic [3:0] BAND      = 4'h1;
    localparam logic [3:0] ICP       = 4'h2;
    localparam logic [3:0] TAP       = 4'h3;
    localparam logic [3:0] LOCKCNT   = 4'h4;
    localparam logic [3:0] STATUS    = 4'h5;
    localparam logic [3:0] FERR_LOW  = 4'h6;
    localparam logic [3:0] FERR_HIGH = 4'h7;
    localparam logic [3:0] KVCO      = 4'h8;
    localparam logic [3:0] STATE     = 4'h9;

    localparam int STATUS_LOCKED   = 0;
    localparam int STATUS_LOL      = 1;
    localparam int STATUS_CAL_FAIL = 2;
    localparam int STATUS_BUSY     = 3;

    localparam real CLK_NS         = 16.0;
    localparam int  COLD_LIMIT     = 5000;     // clk cycles, 80 us
    localparam real COLD_BUDGET_US = 40.0;
    localparam real GAIN_TOLERANCE = 0.05;

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------

    // clk is the inverted 125 MHz reference divided by 2, so it rises 4 ns
    // after a reference edge, and the model's reference edges fall on
    // multiples of 8 ns.
    logic clk = 1'b0;

    initial begin
        #4;
        forever #8 clk = ~clk;
    end

    // ------------------------------------------------------------------------
    // Calibrating instance and its oscillator
    // ------------------------------------------------------------------------

    logic       rst_n = 1'b1;
    logic       reg_good;
    logic       fb;
    logic       fbq;
    logic       win;
    logic [3:0] addr  = 4'd0;
    logic [7:0] wdata = 8'd0;
    logic       we    = 1'b0;
    logic [3:0] band;
    logic [5:0] icp_code;
    logic [2:0] tap;
    logic       tap_force;
    logic       pfd_en;
    logic       ldo_en;
    logic       bias_en;
    logic       locked;
    logic       cal_fail;
    logic [7:0] rdata;

    pll_ctrl dut (.*);

    pll_osc_model osc (
        .band      (band),
        .icp_code  (icp_code),
        .tap       (tap),
        .tap_force (tap_force),
        .pfd_en    (pfd_en),
        .ldo_en    (ldo_en),
        .bias_en   (bias_en),
        .fb        (fb),
        .fbq       (fbq),
        .win       (win),
        .reg_good  (reg_good)
    );

    // ------------------------------------------------------------------------
    // Preset instance, closed at its reset codes
    // ------------------------------------------------------------------------

    logic       p_rst_n = 1'b1;
    logic       p_reg_good;
    logic       p_fb;
    logic       p_fbq;
    logic       p_win;
    logic [3:0] p_addr  = 4'd0;
    logic [7:0] p_wdata = 8'd0;
    logic       p_we    = 1'b0;
    logic [3:0] p_band;
    logic [5:0] p_icp_code;
    logic [2:0] p_tap;
    logic       p_tap_force;
    logic       p_pfd_en;
    logic       p_ldo_en;
    logic       p_bias_en;
    logic       p_locked;
    logic       p_cal_fail;
    logic [7:0] p_rdata;

    pll_ctrl #(.AUTO_CAL(1'b0)) preset_dut (
        .clk       (clk),
        .rst_n     (p_rst_n),
        .reg_good  (p_reg_good),
        .fb        (p_fb),
        .fbq       (p_fbq),
        .win       (p_win),
        .band      (p_band),
        .icp_code  (p_icp_code),
        .tap       (p_tap),
        .tap_force (p_tap_force),
        .pfd_en    (p_pfd_en),
        .ldo_en    (p_ldo_en),
        .bias_en   (p_bias_en),
        .locked    (p_locked),
        .cal_fail  (p_cal_fail),
        .addr      (p_addr),
        .wdata     (p_wdata),
        .we        (p_we),
        .rdata     (p_rdata)
    );

    pll_osc_model preset_osc (
        .band      (p_band),
        .icp_code  (p_icp_code),
        .tap       (p_tap),
        .tap_force (p_tap_force),
        .pfd_en    (p_pfd_en),
        .ldo_en    (p_ldo_en),
        .bias_en   (p_bias_en),
        .fb        (p_fb),
        .fbq       (p_fbq),
        .win       (p_win),
        .reg_good  (p_reg_good)
    );

    // ------------------------------------------------------------------------
    // Co-simulation wrappers, for their parameters and node order
    // ------------------------------------------------------------------------

    logic        w_rst_n = 1'b1;
    logic [26:0] w_preset_out;
    logic [26:0] w_auto_out;

    pll_ctrl_cosim #(.BAND_PRESET(4'd9), .AUTO_CAL(1'b0)) preset_wrapper (
        .spice_in  ({clk, w_rst_n, 1'b0, 1'b0, 1'b0, 1'b0, 4'd2, 8'd0, 1'b0}),
        .spice_out (w_preset_out)
    );

    pll_ctrl_cosim #(.BAND_PRESET(4'd9)) auto_wrapper (
        .spice_in  ({clk, w_rst_n, 1'b0, 1'b0, 1'b0, 1'b0, 4'd2, 8'd0, 1'b0}),
        .spice_out (w_auto_out)
    );

    // ------------------------------------------------------------------------
    // Step times of the calibrating instance
    // ------------------------------------------------------------------------

    // Times in ns from the last reset release at which each cold-start
    // step ends, for the budget table
    real reset_release_ns = 0.0;
    real good_ns          = 0.0;
    real band_ns          = 0.0;
    real taps_ns          = 0.0;
    real release_ns       = 0.0;
    real lock_ns          = 0.0;

    always @(posedge rst_n) reset_release_ns = $realtime;

    always @(posedge clk) begin
        if (dut.state == 5'd2 && dut.reg_good_now) good_ns = $realtime - reset_release_ns;
        if (dut.state == 5'd8 && dut.phase == 2'd1) band_ns = $realtime - reset_release_ns;
        if (dut.state == 5'd9)                      taps_ns = $realtime - reset_release_ns;
        if (dut.state == 5'd20)                     release_ns = $realtime - reset_release_ns;
    end

    always @(posedge locked) lock_ns = $realtime - reset_release_ns;

    // ------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------

    integer cases    = 0;
    integer failures = 0;
    string  missed [$];

    task automatic result(input string name, input bit pass, input string detail = "");
        cases++;
        if (!pass) begin
            failures++;
            missed.push_back(name);
        end
        $display("%-4s %-52s %s", pass ? "pass" : "MISS", name, detail);
    endtask

    // ------------------------------------------------------------------------
    // Register port
    // ------------------------------------------------------------------------

    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk);
        addr  = address;
        wdata = data;
        we    = 1'b1;
        @(negedge clk);
        we    = 1'b0;
        wdata = 8'd0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [7:0] data);
        @(negedge clk);
        addr = address;
        #1 data = rdata;
    endtask

    task automatic preset_write(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk);
        p_addr  = address;
        p_wdata = data;
        p_we    = 1'b1;
        @(negedge clk);
        p_we    = 1'b0;
        p_wdata = 8'd0;
    endtask

    task automatic preset_read(input logic [3:0] address, output logic [7:0] data);
        @(negedge clk);
        p_addr = address;
        #1 data = p_rdata;
    endtask

    // ------------------------------------------------------------------------
    // Oscillator set-ups
    // ------------------------------------------------------------------------

    task automatic nominal_curves();
        osc.centre_mhz    = 4000.0;
        osc.shift_mhz     = 0.0;
        osc.band_step_mhz = 40.0;
        osc.gain_mhz_v    = 100.0;
        osc.gain_slope    = 0.0;
        osc.hold_mhz      = 0.0;
        osc.stopped       = 1'b0;
        osc.good_never    = 1'b0;
    endtask

    // Band 6 of the preset instance holds 4 GHz near 0.97 V
    task automatic preset_curves();
        preset_osc.centre_mhz    = 3947.0;
        preset_osc.shift_mhz     = 0.0;
        preset_osc.band_step_mhz = 40.0;
        preset_osc.gain_mhz_v    = 100.0;
        preset_osc.gain_slope    = 0.0;
        preset_osc.hold_mhz      = 0.0;
        preset_osc.stopped       = 1'b0;
        preset_osc.good_never    = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Sequencing
    // ------------------------------------------------------------------------

    task automatic restart();
        @(negedge clk);
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // Writes are ignored until the reset synchroniser has released
        repeat (2) @(posedge clk);
    endtask

    task automatic preset_restart();
        @(negedge clk);
        p_rst_n = 1'b0;
        repeat (2) @(negedge clk);
        p_rst_n = 1'b1;

        // Writes are ignored until the reset synchroniser has released
        repeat (2) @(posedge clk);
    endtask

    task automatic preset_wait_lock(input integer limit);
        integer waited;
        waited = 0;
        while (!p_locked && waited < limit) begin
            @(posedge clk);
            waited++;
        end
    endtask

    // Cycles from now until locked or cal_fail, up to a limit
    task automatic run_until_settled(input integer limit, output integer cycles);
        cycles = 0;
        while (!(locked || cal_fail) && cycles < limit) begin
            @(posedge clk);
            cycles++;
        end
        #1;
    endtask

    task automatic count_locked(input integer window, output integer count);
        count = 0;
        repeat (window) begin
            @(posedge clk);
            #1 if (locked) count++;
        end
    endtask

    task automatic preset_count_locked(input integer window, output integer count);
        count = 0;
        repeat (window) begin
            @(posedge clk);
            #1 if (p_locked) count++;
        end
    endtask

    // ------------------------------------------------------------------------
    // Trim checks
    // ------------------------------------------------------------------------

    // DAC: 5 uA a code up to code 31, 10 uA a code above
    function automatic real pump_ua(input integer code);
        return (code < 32) ? 125.0 + 5.0 * real'(code) : 285.0 + 10.0 * real'(code - 32);
    endfunction

    function automatic real target_ua(input real gain);
        return 270.0 * 100.0 / gain;
    endfunction

    // The code must lie within half a step, towards the target, of the
    // target current of the measured gain, unless the target is beyond the
    // DAC's range.
    function automatic bit code_matches(input integer code, input real gain);
        real target;
        target = target_ua(gain);
        if (target <= pump_ua(0))  return code == 0;
        if (target >= pump_ua(63)) return code == 63;
        if (target >= pump_ua(code))
            return target - pump_ua(code) <= (pump_ua(code + 1) - pump_ua(code)) / 2.0 + 1e-6;
        return pump_ua(code) - target <= (pump_ua(code) - pump_ua(code - 1)) / 2.0 + 1e-6;
    endfunction

    // Largest step to a neighbouring code over the code's own current
    function automatic real step_fraction(input integer code);
        real up_step;
        real down_step;
        up_step   = (code < 63) ? pump_ua(code + 1) - pump_ua(code) : 0.0;
        down_step = (code > 0)  ? pump_ua(code) - pump_ua(code - 1) : 0.0;
        return ((up_step > down_step) ? up_step : down_step) / pump_ua(code);
    endfunction

    // Cold start with gain, code and time checks against the true gain at
    // the lock voltage.
    task automatic cold_start(input string name, input integer start_delay_ps = 0);
        integer cycles;
        real    gain_true;
        real    gain_measured;
        real    gain_error;
        real    lock_us;
        real    current_error;

        restart();
        if (start_delay_ps != 0) osc.phase_step(-real'(start_delay_ps) / 1000.0);
        run_until_settled(COLD_LIMIT, cycles);
        lock_us = real'(cycles) * CLK_NS / 1000.0;

        // Let the loop settle before the true gain is read at vctrl
        repeat (200) @(posedge clk);
        gain_true     = osc.gain_at(osc.vctrl);
        gain_measured = real'(dut.kvco_fine) / 16.0;
        gain_error    = (gain_measured - gain_true) / gain_true;
        current_error = (pump_ua(icp_code) - target_ua(gain_true)) / target_ua(gain_true);
        if (target_ua(gain_true) < pump_ua(0)) current_error = 0.0;

        result({name, ": locked"}, locked && !cal_fail,
               $sformatf("%.2f us, band %0d, vctrl %.3f V", lock_us, band, osc.vctrl));
        result({name, ": time within budget"}, locked && lock_us <= COLD_BUDGET_US,
               $sformatf("%.2f us", lock_us));
        result({name, ": gain within 5%"}, gain_error <= GAIN_TOLERANCE && gain_error >= -GAIN_TOLERANCE,
               $sformatf("measured %.1f, true %.1f MHz/V (%+.1f%%)", gain_measured, gain_true,
                         100.0 * gain_error));
        result({name, ": code within half a step"}, code_matches(icp_code, gain_measured),
               $sformatf("code %0d, %.1f uA for %.1f uA, %+.1f%% of the true gain's target",
                         icp_code, pump_ua(icp_code), target_ua(gain_measured), 100.0 * current_error));
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    logic [7:0] value;
    logic [7:0] readback;
    integer     cycles;
    integer     count;
    integer     bias_time;
    integer     ldo_time;
    logic [3:0] band_before;
    logic [5:0] code_before;
    real        error_expected;
    real        error_read;
    bit         meter_good;
    real        meter_offsets [] = '{900.0, 600.0, 150.0, 37.0, 11.0, 0.6, -0.6, -11.0, -37.0, -150.0, -600.0, -900.0};

    initial begin
        nominal_curves();
        preset_curves();

        // ---------------------------------------------------------------- preset reset values
        preset_restart();
        repeat (4) @(posedge clk);
        result("preset: codes out of reset",
               p_band === 4'd6 && p_icp_code === 6'd29 && p_tap === 3'd4 && p_tap_force === 1'b0
               && p_pfd_en === 1'b1 && p_ldo_en === 1'b1 && p_bias_en === 1'b1 && p_cal_fail === 1'b0,
               $sformatf("band %0d, code %0d, tap %0d", p_band, p_icp_code, p_tap));
        preset_read(CTRL, value);
        result("preset: CTRL reset 0x00", value === 8'h00, $sformatf("0x%02h", value));
        preset_read(BAND, value);
        result("preset: BAND reads 6", value === 8'h06, $sformatf("0x%02h", value));
        preset_read(ICP, value);
        result("preset: ICP reads 29", value === 8'h1d, $sformatf("0x%02h", value));
        preset_read(TAP, value);
        result("preset: TAP reads 4, released", value === 8'h04, $sformatf("0x%02h", value));
        preset_read(LOCKCNT, value);
        result("preset: LOCKCNT reset 128", value === 8'h80, $sformatf("0x%02h", value));
        preset_read(STATE, value);
        result("preset: STATE reads closed loop", value === 8'h00, $sformatf("0x%02h", value));

        // ---------------------------------------------------------------- wrappers
        // spice_out is band, icp_code, tap, force, pfd_en, ldo_en, bias_en,
        // locked, cal_fail, rdata, and ICP (2) is on the read port.
        @(negedge clk);
        w_rst_n = 1'b0;
        repeat (2) @(negedge clk);
        w_rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #1;
        result("wrapper: BAND_PRESET 9 and AUTO_CAL 0 passed through",
               w_preset_out === {4'd9, 6'd29, 3'd4, 1'b0, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 8'd29},
               $sformatf("0x%07h", w_preset_out));
        result("wrapper: AUTO_CAL 1 starts with bias only",
               w_auto_out[26:23] === 4'd9 && w_auto_out[12:10] === 3'b001,
               $sformatf("0x%07h", w_auto_out));

        // ---------------------------------------------------------------- preset lock detector
        preset_count_locked(150, count);
        cycles = 0;
        while (!p_locked && cycles < 2000) begin
            @(posedge clk);
            cycles++;
        end
        preset_read(STATUS, value);
        result("preset: locks on its own codes", p_locked && value[STATUS_BUSY] === 1'b0,
               $sformatf("STATUS 0x%02h", value));

        preset_restart();
        preset_write(LOCKCNT, 8'd32);
        repeat (400) @(posedge clk);
        repeat (2) @(posedge clk);
        preset_osc.pulse_win(0.8);
        repeat (6) @(posedge clk);
        preset_read(STATUS, value);
        result("preset: one 0.8 ns win pulse keeps lock", p_locked && value[STATUS_LOL] === 1'b0,
               $sformatf("STATUS 0x%02h", value));

        // win in five clk cycles running, one more than WIN_LOSS_CYCLES
        cycles = 0;
        repeat (5) begin
            @(posedge clk);
            #2 preset_osc.pulse_win(0.8);
        end
        repeat (3) @(posedge clk);
        preset_read(STATUS, value);
        result("preset: win in five clk cycles running drops locked", !p_locked && value[STATUS_LOL] === 1'b1,
               $sformatf("STATUS 0x%02h", value));
        while (!p_locked && cycles < 400) begin
            @(posedge clk);
            cycles++;
        end
        preset_read(STATUS, value);
        result("preset: relocks after LOCKCNT with the flag kept",
               p_locked && value[STATUS_LOL] === 1'b1 && cycles >= 26 && cycles <= 40,
               $sformatf("%0d cycles, STATUS 0x%02h", cycles, value));
        preset_write(STATUS, 8'h02);
        preset_read(STATUS, value);
        result("preset: STATUS write clears loss of lock", p_locked && value[STATUS_LOL] === 1'b0,
               $sformatf("STATUS 0x%02h", value));

        // win seen two synchroniser edges later, so the clear lands on the
        // same edge as the loss of lock
        fork
            begin
                @(negedge clk);
                preset_osc.win_extra = 1'b1;
            end
            begin
                repeat (2) @(negedge clk);
                preset_write(STATUS, 8'h02);
            end
        join
        repeat (4) @(posedge clk);
        preset_osc.win_extra = 1'b0;
        preset_read(STATUS, value);
        result("preset: loss of lock wins over a clear", value[STATUS_LOL] === 1'b1,
               $sformatf("STATUS 0x%02h", value));

        // Short win pulses across clk edges, caught by the Johnson counter
        preset_write(STATUS, 8'h02);
        preset_wait_lock(2000);
        repeat (5) begin
            @(posedge clk);
            fork
                #15.8 preset_osc.pulse_win(0.4);
            join_none
        end
        repeat (6) @(posedge clk);
        preset_read(STATUS, value);
        result("preset: 0.4 ns win pulses across five clk edges drop locked",
               !p_locked && value[STATUS_LOL] === 1'b1, $sformatf("STATUS 0x%02h", value));

        // Stopped feedback with win stuck high
        preset_restart();
        preset_write(LOCKCNT, 8'd16);
        preset_wait_lock(2000);
        preset_osc.stopped   = 1'b1;
        preset_osc.win_extra = 1'b1;
        preset_count_locked(1000, count);
        preset_read(STATUS, value);
        result("preset: stopped fb with win high stays unlocked", count <= 4 && value[STATUS_LOL] === 1'b1,
               $sformatf("%0d locked cycles, STATUS 0x%02h", count, value));
        preset_osc.stopped   = 1'b0;
        preset_osc.win_extra = 1'b0;

        // win in every reference cycle, as from a steady offset
        preset_restart();
        preset_write(LOCKCNT, 8'd16);
        repeat (300) @(posedge clk);
        fork
            repeat (1100) begin
                #3.3 preset_osc.pulse_win(0.4);
                #4.3;
            end
            preset_count_locked(490, count);
        join
        // Lock held before the pulses start lasts the loss delay of four clk
        // cycles plus the two-flop synchroniser.
        result("preset: win every reference cycle stays unlocked", count <= 6,
               $sformatf("%0d locked cycles", count));

        // ---------------------------------------------------------------- R6, held oscillator
        preset_restart();
        preset_osc.hold_mhz = 3990.0;
        preset_count_locked(3000, count);
        result("R6: oscillator held at 3.990 GHz never locks", count == 0,
               $sformatf("%0d locked cycles of 3000", count));

        preset_restart();
        preset_osc.hold_mhz = 4002.0;
        preset_count_locked(3000, count);
        result("R6: oscillator held at 4.002 GHz never locks", count == 0,
               $sformatf("%0d locked cycles of 3000", count));
        preset_osc.hold_mhz = 0.0;

        // ---------------------------------------------------------------- preset start by CTRL
        preset_restart();
        repeat (300) @(posedge clk);
        preset_write(CTRL, 8'h01);
        repeat (4) @(posedge clk);
        preset_read(STATUS, value);
        result("preset: CTRL start runs the calibration",
               value[STATUS_BUSY] === 1'b1 && !p_locked && !p_pfd_en,
               $sformatf("STATUS 0x%02h", value));
        cycles = 0;
        while (!(p_locked || p_cal_fail) && cycles < COLD_LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        preset_read(CTRL, readback);
        result("preset: calibrated and locked in band 6",
               p_locked && !p_cal_fail && p_band == 4'd6 && readback === 8'h00,
               $sformatf("%.2f us, band %0d, code %0d, CTRL 0x%02h", real'(cycles) * CLK_NS / 1000.0,
                         p_band, p_icp_code, readback));

        // ---------------------------------------------------------------- cold start order
        nominal_curves();
        bias_time = -1;
        ldo_time  = -1;
        restart();
        #1;
        result("cold start: enables low after reset",
               bias_en === 1'b0 && ldo_en === 1'b0 && pfd_en === 1'b0 && tap_force === 1'b0);
        cycles = 0;
        while (ldo_time < 0 && cycles < 1000) begin
            @(posedge clk);
            #1;
            cycles++;
            if (bias_en && bias_time < 0) bias_time = cycles;
            if (ldo_en && ldo_time < 0)   ldo_time = cycles;
        end
        result("cold start: bias_en before ldo_en", bias_time > 0 && ldo_time > bias_time,
               $sformatf("bias_en at %0d, ldo_en at %0d cycles", bias_time, ldo_time));
        read_register(STATUS, value);
        result("cold start: busy while starting", value[STATUS_BUSY] === 1'b1 && !locked,
               $sformatf("STATUS 0x%02h", value));

        // ---------------------------------------------------------------- nominal cold start
        nominal_curves();
        cold_start("nominal curves");
        $display("     step ends: regulator %.2f us, band %.2f us, taps %.2f us, trim %.2f us, lock %.2f us",
                 good_ns / 1000.0, band_ns / 1000.0, taps_ns / 1000.0, release_ns / 1000.0, lock_ns / 1000.0);
        read_register(STATUS, value);
        read_register(STATE, readback);
        result("nominal curves: band 8, released, status", band == 4'd8 && !tap_force && pfd_en
               && value[3:0] === 4'b0001 && readback === 8'h00,
               $sformatf("band %0d, STATUS 0x%02h, STATE 0x%02h", band, value, readback));
        read_register(KVCO, value);
        result("nominal curves: KVCO register", value >= 8'd95 && value <= 8'd105, $sformatf("%0d MHz/V", value));
        read_register(FERR_LOW, value);
        read_register(FERR_HIGH, readback);
        error_expected = osc.frequency_mhz(band, osc.tap_volts(tap)) - 4000.0;
        result("nominal curves: FERR holds the last tap's error",
               real'($signed({readback, value})) - error_expected < 1.0
               && real'($signed({readback, value})) - error_expected > -1.0,
               $sformatf("%0d MHz at tap %0d, model %.1f MHz", $signed({readback, value}), tap, error_expected));

        // ---------------------------------------------------------------- R6, phase step in lock
        osc.phase_step(0.3);
        count_locked(1000, count);
        read_register(STATUS, value);
        result("R6: 300 ps phase step in lock keeps lock", count == 1000 && value[STATUS_LOL] === 1'b0,
               $sformatf("%0d of 1000 locked, STATUS 0x%02h", count, value));
        osc.phase_step(-0.3);
        count_locked(1000, count);
        read_register(STATUS, value);
        result("R6: -300 ps phase step in lock keeps lock", count == 1000 && value[STATUS_LOL] === 1'b0,
               $sformatf("%0d of 1000 locked, STATUS 0x%02h", count, value));

        // ---------------------------------------------------------------- fb stopped
        osc.stopped = 1'b1;
        repeat (16) @(posedge clk);
        read_register(STATUS, value);
        result("fb stopped: loss of lock", !locked && value[STATUS_LOL] === 1'b1,
               $sformatf("STATUS 0x%02h", value));
        count_locked(500, count);
        result("fb stopped: stays unlocked", count == 0, $sformatf("%0d locked cycles", count));
        osc.stopped = 1'b0;
        cycles = 0;
        while (!locked && cycles < 3000) begin
            @(posedge clk);
            cycles++;
        end
        read_register(STATUS, value);
        result("fb restarted: relocks with the flag kept", locked && value[STATUS_LOL] === 1'b1,
               $sformatf("%0d cycles, STATUS 0x%02h", cycles, value));

        // ---------------------------------------------------------------- R2, gains
        nominal_curves();
        osc.gain_mhz_v = 51.0;
        cold_start("R2: gain 51 MHz/V");
        code_before = icp_code;
        osc.gain_mhz_v = 100.0;
        cold_start("R2: gain 100 MHz/V");
        osc.gain_mhz_v = 208.0;
        cold_start("R2: gain 208 MHz/V");
        result("R2: step at most 5% of the current at both ends of the trim",
               step_fraction(code_before) <= 0.05 && step_fraction(icp_code) <= 0.05,
               $sformatf("code %0d %.2f%%, code %0d %.2f%%", code_before, 100.0 * step_fraction(code_before),
                         icp_code, 100.0 * step_fraction(icp_code)));

        // ---------------------------------------------------------------- R5, shifted curves
        // Gain rising from 57 to 193 MHz/V over the tap range
        for (int shift = 0; shift <= 40; shift += 8) begin
            nominal_curves();
            osc.gain_mhz_v = 125.0;
            osc.gain_slope = 136.0;
            osc.shift_mhz  = real'(shift);
            cold_start($sformatf("R5: curved, shifted %0d MHz", shift));
        end

        // ---------------------------------------------------------------- R4, near tap beside the far one
        // The search tap reads 1.75 taps of error high (+15 MHz at 60 MHz/V,
        // +25 MHz at 100 MHz/V), so the near tap reads 6 to 11 MHz on the
        // same side. A band step of 52 MHz keeps that band.
        for (int gain_case = 0; gain_case < 2; gain_case++)
            for (int delay = 0; delay < 8000; delay += 1000) begin
                nominal_curves();
                osc.gain_mhz_v    = gain_case ? 100.0 : 60.0;
                osc.band_step_mhz = 52.0;
                osc.shift_mhz     = 1.75 / 7.0 * osc.gain_mhz_v - 26.0 + osc.gain_mhz_v * (0.9 - (0.4 + 3.0 / 7.0));
                cold_start($sformatf("R4: gain %0.0f, fb delayed %.0f ns", osc.gain_mhz_v, delay / 1000.0), delay);
            end

        // ---------------------------------------------------------------- no band reaches 4 GHz
        nominal_curves();
        osc.shift_mhz = -800.0;
        restart();
        run_until_settled(COLD_LIMIT, cycles);
        count_locked(2000, count);
        read_register(STATUS, value);
        result("bands all slow: cal_fail, no lock, codes safe",
               cal_fail && count == 0 && band == 4'd0 && icp_code == 6'd29 && !tap_force && pfd_en
               && value[STATUS_BUSY] === 1'b0 && value[STATUS_CAL_FAIL] === 1'b1,
               $sformatf("%.2f us, band %0d, code %0d, STATUS 0x%02h", real'(cycles) * CLK_NS / 1000.0,
                         band, icp_code, value));

        osc.shift_mhz = 800.0;
        restart();
        run_until_settled(COLD_LIMIT, cycles);
        count_locked(2000, count);
        result("bands all fast: cal_fail, no lock, codes safe",
               cal_fail && count == 0 && band == 4'd15 && icp_code == 6'd29 && !tap_force && pfd_en,
               $sformatf("%.2f us, band %0d, code %0d", real'(cycles) * CLK_NS / 1000.0, band, icp_code));

        // ---------------------------------------------------------------- gain out of range
        nominal_curves();
        osc.gain_mhz_v = 30.0;
        osc.band_step_mhz = 20.0;
        restart();
        run_until_settled(COLD_LIMIT, cycles);
        count_locked(500, count);
        read_register(KVCO, value);
        result("gain 30 MHz/V: cal_fail, nominal code, no lock",
               cal_fail && count == 0 && icp_code == 6'd29 && !tap_force && pfd_en,
               $sformatf("KVCO %0d, code %0d", value, icp_code));

        // ---------------------------------------------------------------- regulator never good
        nominal_curves();
        osc.good_never = 1'b1;
        restart();
        run_until_settled(COLD_LIMIT, cycles);
        count_locked(200, count);
        result("regulator never good: cal_fail after the time-out",
               cal_fail && count == 0 && band == 4'd6 && icp_code == 6'd29 && !tap_force
               && cycles > 500 && cycles < 600,
               $sformatf("%0d cycles, band %0d", cycles, band));
        osc.good_never = 1'b0;

        // ---------------------------------------------------------------- reset in the search
        nominal_curves();
        restart();
        repeat (400) @(posedge clk);
        read_register(STATE, value);
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        result("reset in the band search: outputs back at reset",
               !bias_en && !ldo_en && !pfd_en && !tap_force && band == 4'd6 && icp_code == 6'd29,
               $sformatf("reset in STATE 0x%02h", value));
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        run_until_settled(COLD_LIMIT, cycles);
        result("reset in the band search: calibrates again",
               locked && band == 4'd8 && !cal_fail,
               $sformatf("%.2f us, band %0d", real'(cycles) * CLK_NS / 1000.0, band));

        // ---------------------------------------------------------------- writes during calibration
        nominal_curves();
        restart();
        repeat (30) @(posedge clk);
        write_register(LOCKCNT, 8'd64);
        write_register(BAND, 8'd2);
        write_register(ICP, 8'd45);
        repeat (700) @(posedge clk);
        write_register(CTRL, 8'h01);
        run_until_settled(COLD_LIMIT, cycles);
        band_before = band;
        code_before = icp_code;
        read_register(LOCKCNT, value);
        read_register(STATUS, readback);
        result("writes during calibration: result kept",
               locked && band == 4'd8 && code_matches(icp_code, real'(dut.kvco_fine) / 16.0)
               && dut.kvco_fine >= 12'd1520 && dut.kvco_fine <= 12'd1680
               && value == 8'd64 && readback[STATUS_BUSY] === 1'b0,
               $sformatf("band %0d, code %0d, gain %.1f MHz/V, LOCKCNT %0d", band, icp_code,
                         real'(dut.kvco_fine) / 16.0, value));
        count_locked(300, count);
        result("writes during calibration: start ignored while busy", count == 300,
               $sformatf("%0d of 300 locked", count));

        write_register(CTRL, 8'h06);
        read_register(BAND, value);
        read_register(ICP, readback);
        result("overrides: BAND and ICP take the written codes",
               band == 4'd2 && icp_code == 6'd45 && value == 8'h02 && readback == 8'h2d,
               $sformatf("band %0d, code %0d", band, icp_code));
        write_register(CTRL, 8'h00);
        result("overrides: released to the calibrated codes",
               band == band_before && icp_code == code_before);
        read_register(TAP, value);
        result("TAP ignores writes", value === {1'b0, 4'd0, tap}, $sformatf("0x%02h", value));
        write_register(TAP, 8'h86);
        read_register(TAP, readback);
        result("TAP read-only", readback === value && !tap_force, $sformatf("0x%02h", readback));

        // ---------------------------------------------------------------- band override
        nominal_curves();
        write_register(BAND, 8'd8);
        write_register(CTRL, 8'h03);
        repeat (4) @(posedge clk);
        run_until_settled(COLD_LIMIT, cycles);
        result("band override: calibrates the pump in band 8",
               locked && band == 4'd8 && !cal_fail,
               $sformatf("%.2f us, band %0d, code %0d, vctrl %.3f V", real'(cycles) * CLK_NS / 1000.0,
                         band, icp_code, osc.vctrl));
        write_register(CTRL, 8'h00);

        // ---------------------------------------------------------------- frequency meter
        // The oscillator is held off 4 GHz in band override, so every tap
        // reads the same error and the last one is left in error_now.
        foreach (meter_offsets[i]) begin
            nominal_curves();
            osc.hold_mhz = 4000.0 + meter_offsets[i];
            restart();
            write_register(BAND, 8'd7);
            write_register(CTRL, 8'h02);
            run_until_settled(COLD_LIMIT, cycles);
            error_read = real'($signed(dut.error_now)) / 16.0;
            if (meter_offsets[i] < 1.0 && meter_offsets[i] > -1.0)
                meter_good = cal_fail && error_read == 0.0;
            else
                meter_good = cal_fail && (error_read - meter_offsets[i]) / meter_offsets[i] <= 0.015
                             && (error_read - meter_offsets[i]) / meter_offsets[i] >= -0.015;
            result($sformatf("meter: oscillator %+.1f MHz off", meter_offsets[i]), meter_good,
                   $sformatf("reads %+.2f MHz", error_read));
            write_register(CTRL, 8'h00);
        end
        osc.hold_mhz = 0.0;

        // ---------------------------------------------------------------- summary
        // The figures are the last lines, and the runner exits non-zero
        // unless failures reads 0.
        foreach (missed[i]) $display("missed: %s", missed[i]);
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish(0);
    end

endmodule
