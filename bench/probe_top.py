#!/usr/bin/env python3
# ============================================================================
# probe_top.py        top level with an ammeter at the pump output
# ============================================================================

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

PUMP = re.compile(r"^(Xcp\s.*\s)vctrl(\s+vdd\s+vss\s+cp)\s*$", re.MULTILINE)


def probed(text):
    """pll.spice with the pump's output led to vctrl through a 0 V ammeter.

    The ammeter (Vcheck_cp) carries no voltage, so the loop is unchanged,
    and its current is the pump's charge into vctrl.
    """
    text, count = PUMP.subn(r"\1n_cp\2\nVcheck_cp n_cp vctrl 0", text)
    if count != 1:
        raise ValueError(f"{count} pump instances driving vctrl in the top level, 1 expected")
    return text


def write(target):
    Path(target).write_text(probed((ROOT / "spice/pll.spice").read_text()))
    return Path(target)


if __name__ == "__main__":
    write(sys.argv[1])
