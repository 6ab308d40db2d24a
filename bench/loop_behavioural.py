#!/usr/bin/env python3
# ============================================================================
# loop_behavioural.py        runs and measures the behavioural loop
# ============================================================================

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spicerun

ROOT = Path(__file__).resolve().parent.parent


def main():
    folder = ROOT / "build" / "loop_behavioural"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spicerun.SPICEINIT)
    deck = ROOT / "bench" / "loop_behavioural.spice"
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    (folder / "loop_behavioural.log").write_bytes(result.stdout)
    if result.returncode != 0:
        sys.exit(f"ngspice failed, see {folder / 'loop_behavioural.log'}")

    figures = measure.measure_file(folder / "loop_behavioural.txt")
    print("behavioural loop (model of the blocks, not transistors)")
    for name in ("freq_error_pct", "wander_ps", "static_phase_ps", "settled"):
        spicerun.emit(name, figures.scalars()[name])
    print(f"first phase error = {figures.phase_error_ps[0]:.1f} ps")


if __name__ == "__main__":
    main()
