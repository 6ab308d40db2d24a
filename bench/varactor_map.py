#!/usr/bin/env python3
# ============================================================================
# varactor_map.py        varactor Q and tuning ratio against finger size
# ============================================================================

import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun

# ---------------------------------------------------------------- settings

CORNER = sys.argv[1] if len(sys.argv) > 1 else "tt"
ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
FREQUENCY = 4e9
FINGERS = 10
GATE_V = 1.0
WELL_V = [round(0.1 * step, 2) for step in range(19)]
WIDTHS = [0.5, 0.7, 1.0, 2.0]
LENGTHS = [0.15, 0.25, 0.5, 1.0]


# ---------------------------------------------------------------- runs

def measure(width, length):
    """Capacitance and Q at 4 GHz against well voltage for one finger size."""
    folder = ROOT / "build" / "varactor_map" / CORNER / f"w{width:g}_l{length:g}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spicerun.SPICEINIT)
    (folder / "header.spice").write_text(f"* corner {CORNER}\n.lib {LIBRARY} {CORNER}\n.temp 27\n")
    (folder / "cells.spice").write_text("* cells\n")
    text = spicerun.set_params((ROOT / "bench" / "varactor_map.spice").read_text(),
                               {"width": width, "length": length, "fingers": FINGERS, "gate_v": GATE_V})
    (folder / "map.spice").write_text(text)
    result = subprocess.run(["ngspice", "-b", "map.spice"], cwd=folder, capture_output=True, text=True)
    figs = spicerun.figures(result.stdout)
    if result.returncode != 0 or len([key for key in figs if key.startswith("imag")]) != len(WELL_V):
        raise spicerun.SimulationError(f"varactor map w {width} l {length} failed\n" + result.stdout[-1500:])
    curve = []
    for index, volts in enumerate(WELL_V):
        if abs(figs[f"well{index}"] - volts) > 1e-6:
            raise spicerun.SimulationError(f"deck sweeps {figs[f'well{index}']} V, not {volts} V")
        real, imag = -figs[f"real{index}"], -figs[f"imag{index}"]
        curve.append((volts, imag / (2 * math.pi * FREQUENCY), imag / real))
    return curve


# ---------------------------------------------------------------- table

def main():
    sizes = [(width, length) for width in WIDTHS for length in LENGTHS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        curves = list(pool.map(lambda size: measure(*size), sizes))

    print(f"varactor map at {CORNER}, {FREQUENCY / 1e9:g} GHz, {FINGERS} fingers, gate {GATE_V} V, well 0 to 1.8 V")
    print(f"{'w um':>6} {'l um':>6} {'Cmax fF':>8} {'Cmin fF':>8} {'ratio':>6} {'Q at Cmax':>10} {'Q min':>6}")
    for (width, length), rows in zip(sizes, curves):
        top = max(rows, key=lambda row: row[1])
        bottom = min(rows, key=lambda row: row[1])
        print(f"{width:6.2f} {length:6.2f} {top[1] * 1e15:8.2f} {bottom[1] * 1e15:8.2f} "
              f"{top[1] / bottom[1]:6.2f} {top[2]:10.0f} {min(row[2] for row in rows):6.0f}")


if __name__ == "__main__":
    main()
