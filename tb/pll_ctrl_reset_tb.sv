// ============================================================================
// pll_ctrl_reset_tb.sv        unknown-output check after reset
// ============================================================================

`timescale 1ns / 1ps

module pll_ctrl_reset_tb;

    logic       clk      = 1'b0;
    logic       rst_n    = 1'b1;
    logic       reg_good = 1'b0;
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

    integer     unknowns = 0;

    pll_ctrl dut (.*);

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    always #8 clk = ~clk;

    // Count unknown bits on every output, reading each register address.
    task automatic count_unknowns(input string phase);
        logic [32:0] output_bits;
        integer      counted;

        counted = unknowns;
        for (int address = 0; address < 16; address++) begin
            addr = address[3:0];
            #1;
            output_bits = {band, icp_code, tap, tap_force, pfd_en, ldo_en, bias_en,
                           locked, cal_fail, rdata};
            for (int i = 0; i < $bits(output_bits); i++)
                if (output_bits[i] !== 1'b0 && output_bits[i] !== 1'b1) unknowns++;
        end
        $display("%-14s unknown bits %0d", phase, unknowns - counted);
    endtask

    initial begin
        // Asynchronous reset, before any clk edge
        #1 rst_n = 1'b0;
        #2;
        count_unknowns("in reset");

        // Released, with the asynchronous inputs idle
        repeat (4) @(posedge clk);
        rst_n = 1'b1;
        repeat (8) @(posedge clk);
        count_unknowns("after reset");

        $display("reset_unknowns = %0d", unknowns);
        if (unknowns != 0) $fatal(1, "unknown outputs after reset");
        $finish;
    end

endmodule
