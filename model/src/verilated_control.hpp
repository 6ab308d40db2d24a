// ============================================================================
// verilated_control.hpp        pll_ctrl through Verilator
// ============================================================================

#pragma once

#include <memory>

#include "Vpll_ctrl.h"
#include "control.hpp"
#include "verilated.h"

#ifndef RTL_AUTO_CAL
#define RTL_AUTO_CAL 0
#endif

class VerilatedControl : public Control {
public:
    VerilatedControl() : context_(new VerilatedContext), top_(new Vpll_ctrl(context_.get())) {}

    ~VerilatedControl() override { top_->final(); }

    ControlOutputs update(const ControlInputs &in) override {
        top_->clk = in.clk;
        top_->rst_n = in.rst_n;
        top_->reg_good = in.reg_good;
        top_->fb = in.fb;
        top_->fbq = in.fbq;
        top_->win = in.win;
        top_->addr = in.addr;
        top_->wdata = in.wdata;
        top_->we = in.we;
        top_->eval();

        ControlOutputs out;
        out.band = top_->band;
        out.icp_code = top_->icp_code;
        out.tap = top_->tap;
        out.tap_force = top_->tap_force;
        out.pfd_en = top_->pfd_en;
        out.ldo_en = top_->ldo_en;
        out.bias_en = top_->bias_en;
        out.locked = top_->locked;
        out.cal_fail = top_->cal_fail;
        out.rdata = top_->rdata;
        return out;
    }

    // built with AUTO_CAL = 1 from an RTL that has the sequencer
    bool sequencer() const override { return RTL_AUTO_CAL; }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vpll_ctrl> top_;
};
