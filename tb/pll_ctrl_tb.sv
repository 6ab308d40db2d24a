// ============================================================================
// pll_ctrl_tb.sv        lock detector and register testbench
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

    localparam int STATUS_LOCKED    = 0;
    localparam int STATUS_LOL       = 1;
    localparam int STATUS_CAL_FAIL  = 2;
    localparam int STATUS_REG_GOOD  = 3;
    localparam int STATUS_FB_ACTIVE = 4;

    // Synchroniser, edge detector and watchdog latency allowed on top of
    // LOCKCNT, in clk cycles
    localparam int LOCK_SLACK = 8;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    logic       clk      = 1'b0;
    logic       rst_n    = 1'b1;
    logic       reg_good = 1'b1;
    logic       fb       = 1'b0;
    logic       fbq      = 1'b0;
    logic       win      = 1'b0;
    logic [3:0] addr     = 4'd0;
    logic [7:0] wdata    = 8'd0;
    logic       we       = 1'b0;
    logic [3:0] band;
    logic [4:0] icp_code;
    logic [2:0] tap;
    logic       tap_force;
    logic       pfd_en;
    logic       ldo_en;
    logic       bias_en;
    logic       locked;
    logic       cal_fail;
    logic [7:0] rdata;

    pll_ctrl dut (.*);

    // Second instance for the band preset parameter
    logic [3:0] preset_band;
    logic [7:0] preset_rdata;

    pll_ctrl #(.BAND_PRESET(4'd5)) preset_dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .reg_good  (reg_good),
        .fb        (fb),
        .fbq       (fbq),
        .win       (win),
        .band      (preset_band),
        .icp_code  (),
        .tap       (),
        .tap_force (),
        .pfd_en    (),
        .ldo_en    (),
        .bias_en   (),
        .locked    (),
        .cal_fail  (),
        .addr      (addr),
        .wdata     (wdata),
        .we        (we),
        .rdata     (preset_rdata)
    );

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------

    // clk is the inverted 125 MHz reference divided by 2, so it rises 4 ns
    // after a reference edge. In lock fb follows the reference and fbq lags
    // fb by a quarter period.
    real fb_half    = 4.0;
    bit  fb_running = 1'b1;

    initial begin
        #4;
        forever #8 clk = ~clk;
    end

    initial begin
        #8;
        forever begin
            #(fb_half);
            if (fb_running) fb = ~fb;
        end
    end

    always @(fb) fbq <= #(fb_half / 2.0) fb;

    // A steady phase error gives one short win pulse each reference cycle,
    // at a fixed phase and clear of clk edges.
    bit win_train = 1'b0;

    always @(posedge fb)
        if (win_train) begin
            #0.1 win = 1'b1;
            #0.4 win = 1'b0;
        end

    // ------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------

    integer cases    = 0;
    integer failures = 0;

    task automatic result(input string name, input bit pass, input string detail = "");
        cases++;
        if (!pass) failures++;
        $display("%-4s %-40s %s", pass ? "pass" : "FAIL", name, detail);
    endtask

    // ------------------------------------------------------------------------
    // Register port and sequencing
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

    task automatic lock_conditions();
        fb_half    = 4.0;
        fb_running = 1'b1;
        win_train  = 1'b0;
        win        = 1'b0;
    endtask

    task automatic restart();
        lock_conditions();
        @(negedge clk);
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // Writes are ignored until the reset synchroniser has released
        repeat (2) @(posedge clk);
    endtask

    // Count clk cycles until locked, up to a limit
    task automatic cycles_to_lock(input integer limit, output integer cycles);
        cycles = 0;
        while (!locked && cycles < limit) begin
            @(posedge clk);
            cycles++;
        end
        #1;
    endtask

    // Count clk cycles with locked high over a window
    task automatic cycles_locked(input integer window, output integer count);
        count = 0;
        repeat (window) begin
            @(posedge clk);
            #1 if (locked) count++;
        end
    endtask

    task automatic win_pulse(input real width);
        win = 1'b1;
        #(width);
        win = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    logic [7:0] value;
    logic [7:0] readback;
    integer     cycles;
    integer     count;

    initial begin

        // Reset values
        restart();
        repeat (4) @(posedge clk);
        read_register(CTRL, value);
        result("CTRL reset 0x00", value === 8'h00, $sformatf("0x%02h", value));
        read_register(BAND, value);
        result("BAND reset 0x06", value === 8'h06 && band === 4'd6, $sformatf("0x%02h", value));
        result("BAND reset 0x05 with BAND_PRESET 5", preset_band === 4'd5, $sformatf("%0d", preset_band));
        read_register(ICP, value);
        result("ICP reset 0x0b", value === 8'h0b && icp_code === 5'd11, $sformatf("0x%02h", value));
        read_register(TAP, value);
        result("TAP reset 0x03", value === 8'h03 && tap === 3'd3 && tap_force === 1'b0,
               $sformatf("0x%02h", value));
        read_register(LOCKCNT, value);
        result("LOCKCNT reset 0x80", value === 8'h80, $sformatf("0x%02h", value));
        read_register(FERR_LOW, value);
        result("FERR_LOW reads 0", value === 8'h00, $sformatf("0x%02h", value));
        read_register(FERR_HIGH, value);
        result("FERR_HIGH reads 0", value === 8'h00, $sformatf("0x%02h", value));
        result("enables for closed loop",
               pfd_en === 1'b1 && ldo_en === 1'b1 && bias_en === 1'b1 && cal_fail === 1'b0);

        // Register writes
        write_register(BAND, 8'hf3);
        read_register(BAND, value);
        result("BAND write 0xf3", value === 8'h03 && band === 4'd3, $sformatf("0x%02h", value));
        write_register(ICP, 8'hff);
        read_register(ICP, value);
        result("ICP write 0xff", value === 8'h1f && icp_code === 5'd31, $sformatf("0x%02h", value));
        write_register(TAP, 8'hfe);
        read_register(TAP, value);
        result("TAP write 0xfe with force", value === 8'h86 && tap === 3'd6 && tap_force === 1'b1,
               $sformatf("0x%02h", value));
        write_register(TAP, 8'h05);
        result("TAP write 0x05 releases force", tap === 3'd5 && tap_force === 1'b0);
        write_register(LOCKCNT, 8'h10);
        read_register(LOCKCNT, value);
        result("LOCKCNT write 0x10", value === 8'h10, $sformatf("0x%02h", value));
        read_register(STATUS, value);
        write_register(STATUS, ~value);
        read_register(STATUS, readback);
        result("STATUS ignores writes", readback === value && band === 4'd3, $sformatf("0x%02h", readback));
        write_register(FERR_LOW, 8'h5a);
        read_register(FERR_LOW, value);
        result("FERR_LOW ignores writes", value === 8'h00, $sformatf("0x%02h", value));
        result("BAND_PRESET instance follows writes", preset_band === 4'd3);

        // Lock at the reset count of 128
        restart();
        cycles_to_lock(400, cycles);
        result("locked after LOCKCNT 128", locked && cycles >= 128 && cycles <= 128 + LOCK_SLACK,
               $sformatf("%0d cycles", cycles));
        read_register(STATUS, value);
        result("STATUS in lock", value === 8'h19, $sformatf("0x%02h", value));

        // Lock at a short count of 16
        restart();
        write_register(LOCKCNT, 8'd16);
        cycles_to_lock(400, cycles);
        result("locked after LOCKCNT 16", locked && cycles >= 16 - 2 && cycles <= 16 + LOCK_SLACK,
               $sformatf("%0d cycles after the write", cycles));
        cycles_locked(500, count);
        result("stays locked for 500 cycles", count == 500, $sformatf("%0d of 500", count));

        // fbq moving against clk never locks
        restart();
        fb_half = 4.0 * 125.0 / 124.0;
        cycles_locked(2000, count);
        result("fb at 124 MHz never locks", count == 0, $sformatf("%0d locked cycles", count));

        restart();
        fb_half = 4.0 * 125.0 / 100.0;
        cycles_locked(2000, count);
        result("fb at 100 MHz never locks", count == 0, $sformatf("%0d locked cycles", count));

        // Short win pulse in lock, clear of clk edges
        restart();
        write_register(LOCKCNT, 8'd32);
        cycles_to_lock(400, cycles);
        @(posedge clk);
        #7 win_pulse(0.8);
        repeat (6) @(posedge clk);
        #1;
        read_register(STATUS, value);
        result("0.8 ns win pulse drops locked", !locked && value[STATUS_LOL] === 1'b1,
               $sformatf("STATUS 0x%02h", value));

        cycles_to_lock(400, cycles);
        read_register(STATUS, value);
        result("relocks with loss of lock kept", locked && value[STATUS_LOL] === 1'b1,
               $sformatf("%0d cycles, STATUS 0x%02h", cycles, value));

        write_register(CTRL, 8'h02);
        read_register(STATUS, value);
        result("CTRL write clears loss of lock", locked && value[STATUS_LOL] === 1'b0,
               $sformatf("STATUS 0x%02h", value));

        // Short win pulse across a clk edge
        @(posedge clk);
        #15.8 win_pulse(0.4);
        repeat (6) @(posedge clk);
        #1;
        read_register(STATUS, value);
        result("0.4 ns win pulse across clk edge drops locked", !locked && value[STATUS_LOL] === 1'b1,
               $sformatf("STATUS 0x%02h", value));

        // win pulse in every reference cycle
        restart();
        write_register(LOCKCNT, 8'd16);
        cycles_to_lock(400, cycles);
        win_train = 1'b1;
        repeat (6) @(posedge clk);
        cycles_locked(1000, count);
        read_register(STATUS, value);
        result("win in every reference cycle stays unlocked", count == 0 && value[STATUS_LOL] === 1'b1,
               $sformatf("%0d locked cycles, STATUS 0x%02h", count, value));
        win_train = 1'b0;

        // Stopped feedback with win stuck high
        restart();
        write_register(LOCKCNT, 8'd16);
        cycles_to_lock(400, cycles);
        fb_running = 1'b0;
        #3 win = 1'b1;
        repeat (6) @(posedge clk);
        #1;
        result("stopped fb, win high drops locked", !locked);
        cycles_locked(1000, count);
        read_register(STATUS, value);
        result("stopped fb, win high stays unlocked", count == 0 && value[STATUS_LOL] === 1'b1,
               $sformatf("%0d locked cycles, STATUS 0x%02h", count, value));

        // Stopped feedback with win low, caught by the fb watchdog
        restart();
        write_register(LOCKCNT, 8'd16);
        cycles_to_lock(400, cycles);
        fb_running = 1'b0;
        cycles_locked(1000, count);
        read_register(STATUS, value);
        result("stopped fb, win low stays unlocked",
               count <= 12 && value[STATUS_LOL] === 1'b1 && value[STATUS_FB_ACTIVE] === 1'b0,
               $sformatf("%0d locked cycles, STATUS 0x%02h", count, value));

        // Loss of lock survives a clear in the same cycle
        restart();
        write_register(LOCKCNT, 8'd16);
        cycles_to_lock(400, cycles);
        // win is seen after two synchroniser edges, so the clear is timed
        // to land on the same edge as the loss of lock.
        fork
            begin
                @(negedge clk);
                win = 1'b1;
            end
            begin
                repeat (2) @(negedge clk);
                write_register(CTRL, 8'h02);
            end
        join
        repeat (4) @(posedge clk);
        win = 1'b0;
        read_register(STATUS, value);
        result("loss of lock wins over a clear", value[STATUS_LOL] === 1'b1,
               $sformatf("STATUS 0x%02h", value));

        // reg_good is reported synchronised
        reg_good = 1'b0;
        repeat (3) @(posedge clk);
        read_register(STATUS, value);
        result("STATUS reports reg_good low", value[STATUS_REG_GOOD] === 1'b0,
               $sformatf("STATUS 0x%02h", value));
        reg_good = 1'b1;

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        if (failures != 0) $fatal(1, "%0d of %0d cases failed", failures, cases);
        $finish;
    end

endmodule
