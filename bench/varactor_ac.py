#!/usr/bin/env python3
# ============================================================================
# varactor_ac.py        varactor Q and tuning ratio at 4 GHz
# ============================================================================

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun

FREQUENCY = 4e9
CTRL_V = [0.35, 0.40, 0.50, 0.60, 0.70, 0.80, 0.90, 1.00, 1.10, 1.20, 1.30, 1.40, 1.45]


def main():
    figs, _, _ = spicerun.plain("varactor_ac", "varactor_ac")
    curve = []
    for index, volts in enumerate(CTRL_V):
        if f"imag{index}" not in figs or abs(figs[f"ctrl{index}"] - volts) > 1e-6:
            raise spicerun.SimulationError(f"varactor_ac: no point at ctrl {volts} V")
        real, imag = figs[f"real{index}"], figs[f"imag{index}"]
        if real <= 0 or imag <= 0:
            raise spicerun.SimulationError(f"varactor_ac: admittance {real:g} + j{imag:g} S at ctrl {volts} V")
        curve.append((volts, imag / (2 * math.pi * FREQUENCY), imag / real))
    for volts, farads, quality in curve:
        print(f"# ctrl {volts:.2f} V: {farads * 1e15:7.1f} fF differential, Q {quality:6.1f}")
    capacitance = [farads for _, farads, _ in curve]
    spicerun.emit("q_min", min(quality for _, _, quality in curve), 4)
    spicerun.emit("c_ratio", max(capacitance) / min(capacitance), 4)
    spicerun.emit("c_max_ff", max(capacitance) * 1e15, 4)
    spicerun.emit("c_min_ff", min(capacitance) * 1e15, 4)


if __name__ == "__main__":
    try:
        main()
    except spicerun.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
