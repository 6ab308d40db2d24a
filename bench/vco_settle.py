# ============================================================================
# vco_settle.py        oscillator settling after good and a ctrl step
# ============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spicerun

# ---------------------------------------------------------------- settings

BAND_HZ       = 0.5e6
WINDOW_CYCLES = 20
FINAL_CYCLES  = 800
STEP_V        = 0.05
STOP_S        = 3.5e-6
STEP_AFTER_S  = 0.9e-6
AFTER_STEP_S  = 0.3e-6
RERUN_AFTER_S = 0.6e-6

COLUMNS = ["v(outp)", "v(outn)", "v(good)", "v(vctrl)"]


# ---------------------------------------------------------------- measurement

def window_frequencies(edges, cycles=WINDOW_CYCLES):
    """End time and mean frequency of consecutive windows of whole cycles between rising edges."""
    edges = np.asarray(edges, dtype=float)
    count = (len(edges) - 1) // cycles
    if count < 1:
        raise spicerun.SimulationError(f"{len(edges)} edges, fewer than one window of {cycles} cycles")
    ends = edges[cycles:count * cycles + 1:cycles]
    begins = edges[0:count * cycles:cycles]
    return ends, cycles / (ends - begins)


def settling_time(edges, start, stop, band=BAND_HZ, cycles=WINDOW_CYCLES, final_cycles=FINAL_CYCLES):
    """Time after start until the frequency stays within band of its final value, and that value.

    edges are the oscillator's rising crossings. The final value is the mean
    over the last final_cycles whole cycles before stop. The run counts as
    settled only when the two halves of those cycles agree within a fifth of
    band and the frequency has stayed within band for at least as long as it
    took to get there, else the figure fails.
    """
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < final_cycles + cycles + 1:
        raise spicerun.SimulationError(f"{len(edges)} edges from {start:.4g} to {stop:.4g} s, "
                                       f"{final_cycles + cycles + 1} needed")

    tail = edges[-final_cycles - 1:]
    half = final_cycles // 2
    final = final_cycles / (tail[-1] - tail[0])
    first = half / (tail[half] - tail[0])
    second = (final_cycles - half) / (tail[-1] - tail[half])
    if abs(second - first) > band / 5:
        raise spicerun.SimulationError(f"frequency still moving at {stop:.4g} s: "
                                       f"{(second - first) / 1e6:+.3f} MHz over the last {final_cycles} cycles")

    ends, freqs = window_frequencies(edges, cycles)
    outside = np.flatnonzero(np.abs(freqs - final) > band)
    settled_at = ends[outside[-1]] if len(outside) else edges[0]
    if edges[-1] - settled_at < max(settled_at - start, tail[-1] - tail[0]):
        raise spicerun.SimulationError(f"frequency within {band / 1e6:g} MHz only from {settled_at:.4g} s, "
                                       f"too near the end at {edges[-1]:.4g} s")
    return settled_at - start, final


def worst(settling):
    """Name and value of the longest of the named settling times."""
    if not settling or any(value is None or not np.isfinite(value) for value in settling.values()):
        raise spicerun.SimulationError(f"settling times incomplete: {settling}")
    name = max(settling, key=lambda key: settling[key])
    return name, settling[name]


# ---------------------------------------------------------------- run

def longer_stop(good, step, end):
    """None when the run holds AFTER_STEP_S after its ctrl step, else a stop RERUN_AFTER_S past the step, to 0.1 us.

    The ctrl step follows good by STEP_AFTER_S, and good rises later at slow
    and cold points (2.46 us at ss, -40 C and 1.71 V), so a run can end
    before the step has settled.
    """
    if len(good) != 1:
        raise spicerun.SimulationError(f"good rose {len(good)} times before {end:.4g} s")
    if len(step) == 1 and end - step[0] >= AFTER_STEP_S:
        return None
    if len(step) > 1:
        raise spicerun.SimulationError(f"ctrl stepped {len(step)} times")
    return np.ceil((good[0] + STEP_AFTER_S + RERUN_AFTER_S) / 0.1e-6 - 1e-6) * 0.1e-6


def settle_run(code, lock_v):
    """Settling after good and after the ctrl step of the vco_settle deck, in s, the final frequencies and CPU time.

    A run whose ctrl step came too near its end is run once more with the
    stop that longer_stop gives.
    """
    values = {"lock_v": f"{lock_v:.4f}", "step_v": f"{STEP_V:g}", "step_after": f"{STEP_AFTER_S * 1e6:g}",
              **{f"bit{bit}": code >> bit & 1 for bit in range(4)}}
    cpu = 0.0
    stop = STOP_S
    for attempt in range(2):
        figs, folder, seconds = spicerun.plain("vco_settle", "settle", {**values, "stop": f"{stop * 1e6:.4g}u"},
                                               stdcells=True)
        cpu += seconds
        waves = measure.read_wrdata(folder / "settle.txt", COLUMNS, min_rows=1000)
        time = waves["time"]
        edges = measure.crossings(time, waves["v(outp)"] - waves["v(outn)"], 0.0)
        good = measure.crossings(time, waves["v(good)"], spicerun.corner()["vdd"] / 2)
        step = measure.crossings(time, waves["v(vctrl)"], lock_v + STEP_V / 2)
        stop = longer_stop(good, step, time[-1])
        if stop is None:
            break
        if attempt:
            raise spicerun.SimulationError(f"ctrl step still within {AFTER_STEP_S:.2g} s of the end after a rerun")
        print(f"# settle: good at {good[0] * 1e6:.3f} us, run again to {stop * 1e6:.2f} us")
    after_good, before = settling_time(edges, good[0], step[0])
    after_step, after = settling_time(edges, step[0], time[-1])
    return {"good": after_good, "step": after_step}, before, after, cpu
