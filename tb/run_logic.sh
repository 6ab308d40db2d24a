#!/bin/sh
# ============================================================================
# run_logic.sh        pll_ctrl reset test and testbench as one bench
# ============================================================================
# Prints reset_unknowns, then failures and cases as its last lines. A run
# that stops before its figure, or any unknown output or missed case, exits
# non-zero.

mkdir -p build || exit 1

iverilog -g2012 -Wall -o build/pll_ctrl_reset_tb.vvp tb/pll_ctrl_reset_tb.sv rtl/pll_ctrl.sv || exit 1
iverilog -g2012 -Wall -o build/pll_ctrl_tb.vvp tb/pll_ctrl_tb.sv tb/pll_osc_model.sv \
    rtl/pll_ctrl_cosim.sv rtl/pll_ctrl.sv || exit 1

vvp -n build/pll_ctrl_reset_tb.vvp | tee build/pll_ctrl_reset_tb.log
vvp -n build/pll_ctrl_tb.vvp | tee build/pll_ctrl_tb.log

status=0
grep -q "^reset_unknowns = 0$" build/pll_ctrl_reset_tb.log || status=1
grep -q "^cases = [1-9][0-9]*$" build/pll_ctrl_tb.log      || status=1
grep -q "^failures = 0$" build/pll_ctrl_tb.log             || status=1
exit $status
