# ============================================================================
# vco_settle.py        oscillator settling after good and a ctrl step
# ============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spicerun
import stress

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

CHANGE_BANDS   = (8, 4)
CHANGE_COLUMNS = ["v(outp)", "v(outn)", "v(b0)", "v(b1)", "v(b2)", "v(b3)"]
BANK           = ("xbank", "capbank")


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


# ---------------------------------------------------------------- band change
# The band change deck runs from one operating point with the change and
# held in each of the two bands. The tail gate line of the oscillator creeps
# by a few mV a microsecond in these runs, at a rate that depends on the
# band, which moves the frequency by up to 1 MHz in 100 ns. The drift of the
# run held in the band that a change leads to is taken out of the changed run
# before the settling is read.

def drift_removed(edges, reference, start, stop):
    """Rising edges of a run between start and stop with the reference run's drift from its mean frequency taken out."""
    edges = np.asarray(edges, dtype=float)
    reference = np.asarray(reference, dtype=float)
    reference = reference[(reference >= start) & (reference <= stop)]
    if len(reference) < 2 or reference[0] - start > 1e-9 or stop - reference[-1] > 1e-9:
        raise spicerun.SimulationError(f"reference run does not cover {start:.4g} to {stop:.4g} s")
    edges = edges[(edges >= reference[0]) & (edges <= reference[-1])]
    if len(edges) < 2:
        raise spicerun.SimulationError(f"{len(edges)} edges from {start:.4g} to {stop:.4g} s")
    mean = (len(reference) - 1) / (reference[-1] - reference[0])
    drift = np.interp(edges, reference, np.arange(len(reference))) - mean * (edges - reference[0])
    phase = np.arange(len(edges)) - drift
    if np.any(np.diff(phase) <= 0):
        raise spicerun.SimulationError("corrected phase does not rise")
    whole = np.arange(np.ceil(phase[0]), np.floor(phase[-1]) + 1)
    return np.interp(whole, phase, edges)


def change_times(time, bits, level):
    """Times at which the band changes: the first bit crossing level in each group of crossings within 1 ns."""
    crossed = sorted(np.concatenate([measure.crossings(time, wave, level, rising) for wave in bits
                                     for rising in (True, False)]))
    return [now for before, now in zip([-np.inf] + crossed, crossed) if now - before > 1e-9]


def band_settling(edges, references, changes, end, names):
    """Settling time and final frequency after each band change, by name, each against its own reference run's edges.

    A change runs to the next one or to end.
    """
    if len(changes) != len(names) or len(references) != len(names):
        raise spicerun.SimulationError(f"{len(changes)} band changes and {len(references)} reference runs, "
                                       f"{len(names)} expected")
    stops = list(changes[1:]) + [end]
    return {name: settling_time(drift_removed(edges, reference, start, stop), start, stop)
            for name, reference, start, stop in zip(names, references, changes, stops)}


def junction_forward(devices, lows, highs):
    """Largest forward bias of a source or drain junction from each node's lowest and highest voltage.

    The bias is the body's highest over the diffusion's lowest for an NMOS
    and the diffusion's highest over the well's lowest for a PMOS. It is
    exact where the bodies are supplies, as in the bank, and an upper bound
    elsewhere. Nodes are named without their instance prefix.
    """
    def voltage(table, node):
        key = node.split(".")[-1]
        if key not in table:
            raise spicerun.SimulationError(f"no voltage range for node {node}")
        return table[key]

    if not devices:
        raise spicerun.SimulationError("no device judged")
    found = None
    for device in devices:
        for junction in ("s", "d"):
            if device.kind == "n":
                value = voltage(highs, device.nodes["b"]) - voltage(lows, device.nodes[junction])
            else:
                value = voltage(highs, device.nodes[junction]) - voltage(lows, device.nodes["b"])
            if found is None or value > found[0]:
                found = (value, device.name, f"{junction}b")
    return found


def band_change_run(lock_v, first, second):
    """One run of the band change deck from band first to second and back: edges, changes, forward bias and CPU time."""
    values = {"lock_v": f"{lock_v:.4f}", **{f"from{bit}": first >> bit & 1 for bit in range(4)},
              **{f"to{bit}": second >> bit & 1 for bit in range(4)}}
    name = f"change{first:02d}" if first == second else f"change{first:02d}_{second:02d}"
    figs, folder, seconds = spicerun.plain("vco_band_change", name, values, stdcells=True)
    waves = measure.read_wrdata(folder / "change.txt", CHANGE_COLUMNS, min_rows=1000)
    time = waves["time"]
    edges = measure.crossings(time, waves["v(outp)"] - waves["v(outn)"], 0.0)
    changes = change_times(time, [waves[f"v(b{bit})"] for bit in range(4)], spicerun.corner()["vdd"] / 2)

    ports, devices = stress.devices(spicerun.corner()["netlist"].read_text(), BANK[1])
    placed = stress.placed((folder / f"{name}.spice").read_text(), ports, devices, BANK[0])
    lows = {key[len("low_"):]: value for key, value in figs.items() if key.startswith("low_")}
    highs = {key[len("high_"):]: value for key, value in figs.items() if key.startswith("high_")}
    forward = junction_forward(placed, lows, highs)
    return {"bands": (first, second), "edges": edges, "changes": changes, "end": time[-1], "forward": forward,
            "cpu": seconds}


CHANGE_RUNS = (CHANGE_BANDS, (CHANGE_BANDS[1],) * 2, (CHANGE_BANDS[0],) * 2)


def band_change(runs):
    """Settling after the change to the second band and back, in s, by name, and the changed run's forward bias.

    runs are the results of band_change_run for each pair of CHANGE_RUNS, in that order.
    """
    if [run["bands"] for run in runs] != list(CHANGE_RUNS):
        raise spicerun.SimulationError(f"band change runs {[run['bands'] for run in runs]}, not {CHANGE_RUNS}")
    change, *held = runs
    for run in held:
        if run["changes"]:
            raise spicerun.SimulationError(f"run held in band {run['bands'][0]} changed band at {run['changes']}")
    first, second = CHANGE_BANDS
    names = [f"{first} to {second}", f"{second} to {first}"]
    settled = band_settling(change["edges"], [run["edges"] for run in held], change["changes"], change["end"], names)
    return {name: value[0] for name, value in settled.items()}, change["forward"]
