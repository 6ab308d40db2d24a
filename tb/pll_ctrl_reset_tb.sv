// ============================================================================
// pll_ctrl_reset_tb.sv        unknown-output check after reset
// ============================================================================

`timescale 1ns / 1ps

module pll_ctrl_reset_tb;

    logic       clk      = 1'b0;
    logic       rst_n    = 1'b1;
    logic       reg_good = 1'bx;
    logic       fb       = 1'bx;
    logic       fbq      = 1'bx;
    logic       win      = 1'bx;
    logic [3:0] addr     = 4'bx;
    logic [7:0] wdata    = 8'bx;
    logic       we       = 1'bx;

    // Calibrating instance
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

    // Preset instance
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

    integer     unknowns = 0;

    pll_ctrl dut (.*);

    pll_ctrl #(.AUTO_CAL(1'b0)) preset_dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .reg_good  (reg_good),
        .fb        (fb),
        .fbq       (fbq),
        .win       (win),
        .band      (p_band),
        .icp_code  (p_icp_code),
        .tap       (p_tap),
        .tap_force (p_tap_force),
        .pfd_en    (p_pfd_en),
        .ldo_en    (p_ldo_en),
        .bias_en   (p_bias_en),
        .locked    (p_locked),
        .cal_fail  (p_cal_fail),
        .addr      (addr),
        .wdata     (wdata),
        .we        (we),
        .rdata     (p_rdata)
    );

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    always #8 clk = ~clk;

    // Count unknown bits on every output of both instances, reading each
    // register address.
    task automatic count_unknowns(input string phase);
        logic [67:0] output_bits;
        logic [3:0]  addr_before;
        integer      counted;

        counted     = unknowns;
        addr_before = addr;
        for (int address = 0; address < 16; address++) begin
            addr = address[3:0];
            #1;
            output_bits = {band, icp_code, tap, tap_force, pfd_en, ldo_en, bias_en,
                           locked, cal_fail, rdata,
                           p_band, p_icp_code, p_tap, p_tap_force, p_pfd_en, p_ldo_en, p_bias_en,
                           p_locked, p_cal_fail, p_rdata};
            for (int i = 0; i < $bits(output_bits); i++)
                if (output_bits[i] !== 1'b0 && output_bits[i] !== 1'b1) unknowns++;
        end
        addr = addr_before;
        $display("%-14s unknown bits %0d", phase, unknowns - counted);
    endtask

    initial begin
        // Asynchronous reset before any clk edge, every input unknown
        #1 rst_n = 1'b0;
        #2;
        count_unknowns("in reset");

        // The register port and reg_good settle while reset is held. fb, fbq
        // and win stay unknown after release, since the oscillator and the
        // detector may sit at any level until they are enabled.
        repeat (2) @(posedge clk);
        reg_good = 1'b0;
        addr     = 4'd0;
        wdata    = 8'd0;
        we       = 1'b0;
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        repeat (8) @(posedge clk);
        count_unknowns("after reset");

        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
