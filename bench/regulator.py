# ============================================================================
# regulator.py        bias, regulator and output buffer testbench
# ============================================================================

import math
import sys

sys.path.insert(0, "bench")
import spicerun

# ---------------------------------------------------------------- settings

# The oscillator core and the tap string draw 3.02 mA at ss to 4.31 mA at ff
# (core_ma of the vco bench in the CI run on commit 17ac21a, and the tap
# string at 1.40 V by hand, schematic), so the rows run at both ends of the
# plan's 3.0 to 4.5 mA. The load is a current sink, not the oscillator.
LOADS_MA     = (3.0, 4.5)
VDD_LOW      = 1.71
STEP_V       = 0.05
BIAS_EN_US   = 0.1
LDO_EN_US    = 1.0
STEP_US      = 5.0
STOP_US      = 9.0
TONE_GHZ     = 4.0
TONE_CYCLES  = 24


# ---------------------------------------------------------------- measures

def load_label(load_ma):
    """Load in figure names, 3.0 mA as 3ma0 and 4.5 mA as 4ma5."""
    if not (isinstance(load_ma, (int, float)) and math.isfinite(load_ma) and load_ma > 0):
        raise ValueError(f"not a load: {load_ma!r}")
    whole, tenths = divmod(round(load_ma * 10), 10)
    if abs(whole + tenths / 10 - load_ma) > 1e-9:
        raise ValueError(f"load {load_ma} mA is not a whole number of tenths")
    return f"{whole}ma{tenths}"


def step_peak(before, highest, lowest):
    """Largest excursion of vreg from its level before the step, either way."""
    values = (before, highest, lowest)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError(f"step levels not all numbers: {values!r}")
    if not lowest <= highest:
        raise ValueError(f"lowest {lowest} above highest {highest}")
    return max(highest - before, before - lowest)


# ---------------------------------------------------------------- main

def main():
    where = spicerun.corner()
    total_seconds = 0

    # operating point at the corner's supply
    for load_ma in LOADS_MA:
        label = load_label(load_ma)
        figures, _, seconds = spicerun.plain("regulator_dc", f"dc_{label}",
                                             {"supply_v": where["vdd"], "load_ma": load_ma})
        total_seconds += seconds
        spicerun.emit(f"vreg_{label}_v", figures["vreg_v"])
        spicerun.emit(f"ldo_iq_{label}_ua", figures["ldo_supply_ua"] - load_ma * 1e3)
        if load_ma == LOADS_MA[0]:
            for name in ("bias_ua", "iref_cp_ua", "iref_vco_ua", "vref_v", "vcm_v"):
                spicerun.emit(name, figures[name])

    # low supply at the highest load
    low, _, seconds = spicerun.plain("regulator_dc", "dc_low", {"supply_v": VDD_LOW, "load_ma": max(LOADS_MA)})
    total_seconds += seconds
    spicerun.emit("vreg_min_v", low["vreg_v"])

    # start-up and supply step
    for load_ma in LOADS_MA:
        label = load_label(load_ma)
        values = {"load_ma": load_ma, "step_v": STEP_V, "bias_en_us": BIAS_EN_US, "ldo_en_us": LDO_EN_US,
                  "step_us": STEP_US, "stop_us": STOP_US}
        figures, _, seconds = spicerun.plain("regulator_step", f"step_{label}", values)
        total_seconds += seconds
        peak = step_peak(figures["vreg_pre"], figures["vreg_hi"], figures["vreg_lo"])
        spicerun.emit(f"good_{label}_us", figures["good_at"] * 1e6 - LDO_EN_US)
        spicerun.emit(f"vreg_step_peak_{label}_mv", peak * 1e3)
        spicerun.emit(f"vreg_step_{label}_mv", abs(figures["vreg_end"] - figures["vreg_pre"]) * 1e3)

    # output buffer
    figures, _, seconds = spicerun.plain("regulator_outbuf", "outbuf", {"tone_ghz": TONE_GHZ, "cycles": TONE_CYCLES})
    total_seconds += seconds
    spicerun.emit("outbuf_swing_v", figures["swing_pp"] / 2)
    spicerun.emit("outbuf_ma", figures["buf_avg"] * 1e3)

    spicerun.emit("cpu_s", total_seconds)


if __name__ == "__main__":
    main()
