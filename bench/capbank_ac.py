#!/usr/bin/env python3
# ============================================================================
# capbank_ac.py        bank unit step and closed unit Q at 4 GHz
# ============================================================================

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun

FREQUENCY = 4e9
TANK_F = 1.05e-12      # differential tank capacitance at 4.0 GHz in the plan
Q_BOUND = 1000         # printed where closing the unit adds no loss


def admittance(bit0):
    figs, _, _ = spicerun.plain("capbank_ac", f"capbank_ac_bit{bit0}", {"bit0": bit0})
    if "real" not in figs or "imag" not in figs:
        raise spicerun.SimulationError(f"capbank_ac: no admittance with bit 0 at {bit0}")
    return complex(figs["real"], figs["imag"])


def main():
    opened, closed = admittance(0), admittance(1)
    unit = closed - opened
    omega = 2 * math.pi * FREQUENCY
    if unit.imag <= 0:
        raise spicerun.SimulationError(f"capbank_ac: unit admittance {unit.real:g} + j{unit.imag:g} S")
    step_f = unit.imag / omega
    print(f"# code 0: {opened.imag / omega * 1e15:.2f} fF differential, Q {opened.imag / opened.real:.1f}")
    print(f"# code 1: {closed.imag / omega * 1e15:.2f} fF differential, Q {closed.imag / closed.real:.1f}")
    print(f"# unit: {step_f * 1e15:.2f} fF differential")
    spicerun.emit("unit_ff", step_f * 1e15, 4)
    spicerun.emit("unit_step_mhz", FREQUENCY / 1e6 * (1 - math.sqrt(TANK_F / (TANK_F + step_f))), 4)
    # Where the open unit loses as much as the closed one, the difference
    # carries no loss and its Q is printed as the bound.
    if unit.real * Q_BOUND <= unit.imag:
        print(f"# unit loss {unit.real:.3g} S, Q printed as its bound {Q_BOUND}")
        spicerun.emit("unit_q", Q_BOUND, 4)
    else:
        spicerun.emit("unit_q", unit.imag / unit.real, 4)


if __name__ == "__main__":
    try:
        main()
    except spicerun.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
