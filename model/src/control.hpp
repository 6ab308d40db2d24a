// ============================================================================
// control.hpp        pins of pll_ctrl as the loop model sees them
// ============================================================================

#pragma once

#include <cstdint>

#include "pump.hpp"

struct ControlInputs {
    bool clk = false, rst_n = false, reg_good = false, fb = false, fbq = false, win = false;
    uint8_t addr = 0, wdata = 0;
    bool we = false;
};

struct ControlOutputs {
    int band = 6, icp_code = PUMP_RESET_CODE, tap = 4;
    bool tap_force = false, pfd_en = true, ldo_en = true, bias_en = true;
    bool locked = false, cal_fail = false;
    uint8_t rdata = 0;
};

class Control {
public:
    virtual ~Control() = default;
    virtual ControlOutputs update(const ControlInputs &inputs) = 0;
    virtual bool sequencer() const = 0;
};

// Codes held at their preset values, with no logic behind them.
class FixedControl : public Control {
public:
    ControlOutputs held;
    ControlOutputs update(const ControlInputs &) override { return held; }
    bool sequencer() const override { return false; }
};
