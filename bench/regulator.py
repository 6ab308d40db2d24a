# ============================================================================
# regulator.py        bias, regulator and output buffer testbench
# ============================================================================

import sys

sys.path.insert(0, "bench")
import spicerun

# ---------------------------------------------------------------- settings

LOAD_MA      = 3.5
LOAD_MAX_MA  = 4.0
VDD_LOW      = 1.71
STEP_V       = 0.05
BIAS_EN_US   = 0.1
LDO_EN_US    = 1.0
STEP_US      = 5.0
STOP_US      = 9.0
TONE_GHZ     = 4.0
TONE_CYCLES  = 24


# ---------------------------------------------------------------- main

def main():
    where = spicerun.corner()
    total_seconds = 0

    # operating point at the corner, then at the low supply and the highest load
    figures, _, seconds = spicerun.plain("regulator_dc", "dc", {"supply_v": where["vdd"], "load_ma": LOAD_MA})
    total_seconds += seconds
    figures["ldo_iq_ua"] = figures["ldo_supply_ua"] - LOAD_MA * 1e3
    low, _, seconds = spicerun.plain("regulator_dc", "dc_low", {"supply_v": VDD_LOW, "load_ma": LOAD_MAX_MA})
    total_seconds += seconds
    figures["vreg_min_v"] = low["vreg_v"]
    for name in ("vreg_v", "vreg_min_v", "ldo_iq_ua", "bias_ua", "iref_cp_ua", "iref_vco_ua", "vref_v", "vcm_v"):
        spicerun.emit(name, figures[name])

    # start-up and supply step
    values = {"load_ma": LOAD_MA, "step_v": STEP_V, "bias_en_us": BIAS_EN_US, "ldo_en_us": LDO_EN_US,
              "step_us": STEP_US, "stop_us": STOP_US}
    figures, _, seconds = spicerun.plain("regulator_step", "transient", values)
    total_seconds += seconds
    spicerun.emit("good_us", figures["good_at"] * 1e6 - LDO_EN_US)
    peak = max(figures["vreg_hi"] - figures["vreg_pre"], figures["vreg_pre"] - figures["vreg_lo"])
    spicerun.emit("vreg_step_peak_mv", peak * 1e3)
    spicerun.emit("vreg_step_mv", abs(figures["vreg_end"] - figures["vreg_pre"]) * 1e3)

    # output buffer
    figures, _, seconds = spicerun.plain("regulator_outbuf", "outbuf", {"tone_ghz": TONE_GHZ, "cycles": TONE_CYCLES})
    total_seconds += seconds
    spicerun.emit("outbuf_swing_v", figures["swing_pp"] / 2)
    spicerun.emit("outbuf_ma", figures["buf_avg"] * 1e3)

    spicerun.emit("cpu_s", total_seconds)


if __name__ == "__main__":
    main()
