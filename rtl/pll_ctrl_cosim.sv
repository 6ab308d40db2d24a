// ============================================================================
// pll_ctrl_cosim.sv        pll_ctrl wrapper for ngspice d_cosim
// ============================================================================

// d_cosim maps its node lists onto the top-level ports in declaration order
// and each vector MSB first, so node k of a list is bit (width - 1 - k).
`timescale 1ns / 1ps

module pll_ctrl_cosim #(
    parameter logic [3:0] BAND_PRESET = 4'd6,
    parameter bit         AUTO_CAL    = 1'b1
) (
    input  logic [18:0] spice_in,
    output logic [26:0] spice_out
);

    logic       clk;
    logic       rst_n;
    logic       reg_good;
    logic       fb;
    logic       fbq;
    logic       win;
    logic [3:0] addr;
    logic [7:0] wdata;
    logic       we;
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

    // ------------------------------------------------------------------------
    // Node order
    // ------------------------------------------------------------------------

    assign {clk, rst_n, reg_good, fb, fbq, win, addr, wdata, we} = spice_in;

    assign spice_out = {band, icp_code, tap, tap_force, pfd_en, ldo_en,
                        bias_en, locked, cal_fail, rdata};

    pll_ctrl #(
        .BAND_PRESET (BAND_PRESET),
        .AUTO_CAL    (AUTO_CAL)
    ) core (
        .clk       (clk),
        .rst_n     (rst_n),
        .reg_good  (reg_good),
        .fb        (fb),
        .fbq       (fbq),
        .win       (win),
        .band      (band),
        .icp_code  (icp_code),
        .tap       (tap),
        .tap_force (tap_force),
        .pfd_en    (pfd_en),
        .ldo_en    (ldo_en),
        .bias_en   (bias_en),
        .locked    (locked),
        .cal_fail  (cal_fail),
        .addr      (addr),
        .wdata     (wdata),
        .we        (we),
        .rdata     (rdata)
    );

endmodule
