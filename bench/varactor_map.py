#!/usr/bin/env python3
# ============================================================================
# varactor_map.py        varactor Q and tuning ratio against finger size
# ============================================================================

import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

# ---------------------------------------------------------------- settings

CORNER = sys.argv[1] if len(sys.argv) > 1 else "tt"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
FREQUENCY = 4e9
FINGERS = 10
GATE_V = 1.0
WELL_V = [round(0.1 * step, 2) for step in range(19)]
WIDTHS = [0.5, 0.7, 1.0, 2.0]
LENGTHS = [0.15, 0.25, 0.5, 1.0]
POLY_OHM_SQ = 48.2
NWELL_OHM_SQ = 1700

# ---------------------------------------------------------------- deck

def finger_array(index, width, length):
    total = width * FINGERS
    ends = FINGERS // 2 + 1
    # Gate fed from one end of each finger, well tapped at both ends.
    gate_ohm = POLY_OHM_SQ * width / (3 * length) / FINGERS
    well_ohm = NWELL_OHM_SQ * width / (12 * length) / FINGERS
    return f"""vgate{index} gate{index} 0 dc {GATE_V} ac 1
rgate{index} gate{index} g{index} {gate_ohm:.4g}
rwell{index} well b{index} {well_ohm:.4g}
XV{index} 0 g{index} 0 b{index} sky130_fd_pr__pfet_01v8 w={total:g} l={length} nf={FINGERS} ad={0.29 * width * ends:.4g} as={0.29 * width * ends:.4g} pd={2 * ends * (width + 0.29):.4g} ps={2 * ends * (width + 0.29):.4g}
"""


def deck(sizes):
    arrays = "".join(finger_array(index, width, length) for index, (width, length) in enumerate(sizes))
    vectors = "\n".join(f"let re{index} = real(i(vgate{index}))\nlet im{index} = imag(i(vgate{index}))"
                        for index in range(len(sizes)))
    probes = " ".join(f"$&re{index} $&im{index}" for index in range(len(sizes)))
    sweep = "\n".join(f"alter vwell dc = {volts}\nac lin 1 {FREQUENCY} {FREQUENCY}\n{vectors}\necho row {volts} {probes}"
                      for volts in WELL_V)
    return f"""* varactor map
.lib {LIBRARY} {CORNER}
vwell well 0 dc 0
{arrays}
.control
{sweep}
.endc
.end
"""


def measure(sizes, folder):
    path = Path(folder) / "map.spice"
    path.write_text(deck(sizes))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    curves = [[] for _ in sizes]
    for line in result.stdout.splitlines():
        if not line.startswith("row "):
            continue
        fields = [float(field) for field in line.split()[1:]]
        for index in range(len(sizes)):
            real, imag = -fields[1 + 2 * index], -fields[2 + 2 * index]
            curves[index].append((fields[0], imag / (2 * math.pi * FREQUENCY), imag / real))
    if any(len(curve) != len(WELL_V) for curve in curves):
        raise RuntimeError("ngspice gave too few points\n" + result.stdout[-1500:] + result.stderr[-1500:])
    return curves


# ---------------------------------------------------------------- table

sizes = [(width, length) for width in WIDTHS for length in LENGTHS]
with tempfile.TemporaryDirectory() as folder:
    Path(folder, ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    curves = measure(sizes, folder)

print(f"varactor map at {CORNER}, {FREQUENCY / 1e9:g} GHz, {FINGERS} fingers, gate {GATE_V} V, well 0 to 1.8 V")
print(f"{'w um':>6} {'l um':>6} {'Cmax fF':>8} {'Cmin fF':>8} {'ratio':>6} {'Q at Cmax':>10} {'Q min':>6}")
for (width, length), rows in zip(sizes, curves):
    top = max(rows, key=lambda row: row[1])
    bottom = min(rows, key=lambda row: row[1])
    print(f"{width:6.2f} {length:6.2f} {top[1] * 1e15:8.2f} {bottom[1] * 1e15:8.2f} "
          f"{top[1] / bottom[1]:6.2f} {top[2]:10.0f} {min(row[2] for row in rows):6.0f}")
