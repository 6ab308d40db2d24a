// ============================================================================
// pll_osc_model.sv        behavioural oscillator, divider and phase loop
// ============================================================================

`timescale 1ns / 1ps

module pll_osc_model (
    input  logic [3:0] band,
    input  logic [5:0] icp_code,
    input  logic [2:0] tap,
    input  logic       tap_force,
    input  logic       pfd_en,
    input  logic       ldo_en,
    input  logic       bias_en,
    output logic       fb,
    output logic       fbq,
    output logic       win,
    output logic       reg_good
);

    // ------------------------------------------------------------------------
    // Band curves
    // ------------------------------------------------------------------------

    // f = centre + shift + (7.5 - band) x step + K (v - 0.9) + slope (v - 0.9)^2 / 2
    // in MHz at the oscillator, so the gain is K + slope (v - 0.9).
    real centre_mhz     = 4000.0;
    real shift_mhz      = 0.0;
    real band_step_mhz  = 40.0;
    real gain_mhz_v     = 100.0;
    real gain_slope     = 0.0;

    // Test controls
    real hold_mhz       = 0.0;      // oscillator held here when above 0
    bit  stopped        = 1'b0;     // feedback stopped
    bit  good_never     = 1'b0;     // regulator never reports good
    real good_delay_ns  = 1500.0;
    real force_tau_ns   = 200.0;    // vctrl settling through the tap switch

    localparam real REF_NS     = 8.0;
    localparam real WIN_NS     = 0.5;
    localparam real LOOP_GAIN  = 8.0;   // V per feedback cycle at 270 uA
    localparam real ZERO_RATIO = 20.0;

    // ------------------------------------------------------------------------
    // Curve helpers
    // ------------------------------------------------------------------------

    function automatic real tap_volts(input logic [2:0] code);
        return 0.4 + real'(code) / 7.0;
    endfunction

    function automatic real frequency_mhz(input logic [3:0] code, input real volts);
        real dv;
        dv = volts - 0.9;
        return centre_mhz + shift_mhz + (7.5 - real'(code)) * band_step_mhz
             + gain_mhz_v * dv + 0.5 * gain_slope * dv * dv;
    endfunction

    function automatic real gain_at(input real volts);
        return gain_mhz_v + gain_slope * (volts - 0.9);
    endfunction

    function automatic real pump_ua(input logic [5:0] code);
        return code[5] ? 285.0 + 10.0 * real'(code[4:0]) : 125.0 + 5.0 * real'(code[4:0]);
    endfunction

    // ------------------------------------------------------------------------
    // Regulator good flag
    // ------------------------------------------------------------------------

    initial reg_good = 1'b0;

    always @(ldo_en or bias_en)
        if (!(ldo_en && bias_en)) reg_good = 1'b0;

    // The flag is raised at the first reference edge a delay after the last
    // enable, so that a new enable always restarts the delay.
    real enabled_at = 0.0;

    always @(posedge ldo_en) enabled_at = $realtime;

    // ------------------------------------------------------------------------
    // Oscillator, divider and loop
    // ------------------------------------------------------------------------

    real vctrl       = 0.9;
    real integral_v  = 0.9;
    real phase       = 0.0;     // feedback phase in cycles
    real theta       = 0.0;     // detector phase error in feedback cycles
    real slip        = 0.0;     // whole cycles removed from theta
    real f_vco       = 4000.0;
    real jump        = 0.0;     // phase change waiting for the next reference edge
    bit  win_loop    = 1'b0;
    bit  win_extra   = 1'b0;

    assign win = win_loop | win_extra;

    // Feedback phase step in ns, positive for a lead. Steps are applied at
    // the next reference edge so that the edge schedule stays consistent.
    task automatic phase_step(input real step_ns);
        jump = jump + step_ns / REF_NS;
    endtask

    task automatic pulse_win(input real width_ns);
        win_extra = 1'b1;
        #(width_ns);
        win_extra = 1'b0;
    endtask

    function automatic bit oscillating();
        return bias_en && ldo_en && !stopped;
    endfunction

    function automatic real feedback_rate();
        real f;
        f = (hold_mhz > 0.0) ? hold_mhz : f_vco;
        return oscillating() ? f / 32.0e3 : 0.0;
    endfunction

    // fb is high for the first half cycle and fbq lags it by a quarter
    function automatic logic [1:0] pair_at(input integer quarter);
        case (((quarter % 4) + 4) % 4)
            0:       return 2'b10;
            1:       return 2'b11;
            2:       return 2'b01;
            default: return 2'b00;
        endcase
    endfunction

    // Event times are kept as ideal reals and only the delays are rounded
    // to the time precision, so that rounding never builds up into a
    // frequency error.
    initial begin
        real    rate;
        real    t_now;
        real    t_quarter;
        real    t_next_ref;
        integer quarter;
        real    pump;
        real    wrapped;

        t_now      = 0.0;
        t_next_ref = REF_NS;
        {fb, fbq}  = pair_at(0);

        forever begin
            rate = feedback_rate();
            quarter = $floor(phase * 4.0);
            t_quarter = (rate > 0.0) ? t_now + ((quarter + 1) / 4.0 - phase) / rate : t_next_ref + 1.0;

            if (t_quarter < t_next_ref) begin
                #(t_quarter - $realtime);
                t_now = t_quarter;
                phase = (quarter + 1) / 4.0;
                {fb, fbq} = pair_at(quarter + 1);
            end else begin
                #(t_next_ref - $realtime);
                phase = phase + rate * (t_next_ref - t_now) + jump;
                if (jump != 0.0) {fb, fbq} = pair_at($floor(phase * 4.0));
                jump = 0.0;
                t_now = t_next_ref;
                t_next_ref = t_next_ref + REF_NS;

                if (ldo_en && bias_en && !good_never && t_now - enabled_at >= good_delay_ns)
                    reg_good = 1'b1;

                // Detector: phase difference kept within one cycle either way
                theta = phase - t_now / REF_NS - slip;
                if (!(pfd_en && !tap_force)) begin
                    wrapped = $floor(theta + 0.5);
                    slip = slip + wrapped;
                    theta = theta - wrapped;
                end
                if (theta >= 1.0)  begin slip = slip + 1.0; theta = theta - 1.0; end
                if (theta <= -1.0) begin slip = slip - 1.0; theta = theta + 1.0; end

                // Control voltage
                if (tap_force) begin
                    vctrl = vctrl + (tap_volts(tap) - vctrl) * (1.0 - $exp(-REF_NS / force_tau_ns));
                    integral_v = vctrl;
                end else if (pfd_en) begin
                    pump = LOOP_GAIN * pump_ua(icp_code) / 270.0;
                    integral_v = integral_v - pump / ZERO_RATIO * theta;
                    vctrl = integral_v - pump * theta;
                end
                if (vctrl < 0.3) vctrl = 0.3;
                if (vctrl > 1.5) vctrl = 1.5;
                if (integral_v < 0.3) integral_v = 0.3;
                if (integral_v > 1.5) integral_v = 1.5;
                f_vco = frequency_mhz(band, vctrl);

                // win for one reference cycle when a pump pulse outlasts 0.5 ns
                win_loop <= #(WIN_NS) (pfd_en && !tap_force && oscillating()
                                       && (theta * REF_NS > WIN_NS || theta * REF_NS < -WIN_NS));
            end
        end
    end

endmodule
