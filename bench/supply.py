#!/usr/bin/env python3
# ============================================================================
# supply.py        supply pushing of the regulated oscillator
# ============================================================================

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spicerun

# ---------------------------------------------------------------- settings

TARGET_HZ      = 4.0e9
TAP_V          = 0.40 + 4 / 7     # pll_ctrl's search tap
BAND_BITS      = 4
BAND_START     = 5           # bracketing pair 5, 6 at tt and 6, 7 at ss
BAND_STEP_HZ   = 42e6        # first guess of one band step near 4 GHz
BAND_RUNS      = 8
GAIN_GUESS     = 150e6       # Hz/V, near the 153 and 159 MHz/V about lock at tt and ss
LOCK_STEPS     = 4
LOCK_CLOSE_HZ  = 2e6
VCTRL_RANGE    = (0.35, 1.45)

TUNE_STOP_NS   = 40
TUNE_WINDOW_NS = (20, 39.5)
CTRL_STEP_NS   = 40
CTRL_CHARGE_NS = 5

STEP_V         = 0.05
EDGE_NS        = 1
STEP_NS        = 300
STOP_NS        = 750         # windows 100 ns earlier read 0.031 % in place of 0.026 % at tt
BEFORE_NS      = (150, 298)
AFTER_NS       = (550, 749.5)
STEPS_A_CYCLE  = 50
MAX_RUNS       = int(os.environ.get("SUPPLY_MAX_RUNS", 2))   # ngspice processes at once; 1 on a shared machine

DECK = "supply_oscillator"

# The spur bench's cells hold neither div2_cml nor outbuf, so its runs keep
# the capacitors that stood in for their input networks.
LOADS_TITLE   = "* tank loads, as the top level wires them"
STANDIN_LOADS = """\
* div2_cml input 33 fF a side, outbuf 26 fF differential
Cloadp outp   vss    85f
Cloadn outn   vss    85f
"""


# ---------------------------------------------------------------- frequency

def cycle_frequency(time, signal, start, stop, level=0.0):
    """Mean frequency over the whole cycles between start and stop.

    The cycles run from the first to the last rising crossing of level in the
    window, so a part cycle at either end adds nothing.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise measure.WaveformError("time and signal differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise measure.WaveformError("non-finite sample in the waveform")
    if np.any(np.diff(time) <= 0):
        raise measure.WaveformError("time does not increase")
    if not stop > start or start < time[0] or stop > time[-1]:
        raise measure.WaveformError(f"window {start:.4g} to {stop:.4g} s lies outside the record "
                                    f"{time[0]:.4g} to {time[-1]:.4g} s")
    edges = measure.crossings(time, signal, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise measure.WaveformError(f"{len(edges)} rising crossings in the window, at least 3 needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def pushing_pct(f_before, f_after):
    """Magnitude of the frequency change, in percent of the frequency before."""
    if not f_before > 0 or not f_after > 0:
        raise ValueError(f"frequencies must be positive, got {f_before} and {f_after}")
    return abs(f_after - f_before) / f_before * 100


def window_average(time, values, start, stop):
    if start < time[0] or stop > time[-1]:
        raise measure.WaveformError("averaging window lies outside the record")
    return measure.window_mean(np.asarray(time, dtype=float), np.asarray(values, dtype=float), start, stop)


# ---------------------------------------------------------------- oscillator runs

def band_values(code):
    return {f"band{bit}": code >> bit & 1 for bit in range(BAND_BITS)}


def standin_loads(text):
    """The oscillator deck with its tank loads section replaced by the stand-ins."""
    lines = text.splitlines(keepends=True)
    titles = [index for index, line in enumerate(lines) if line.strip() == LOADS_TITLE]
    if len(titles) != 1:
        raise spicerun.SimulationError(f"{len(titles)} sections titled '{LOADS_TITLE}' in the deck, 1 needed")
    start = titles[0] + 2
    if start > len(lines) or not lines[titles[0] + 1].startswith("* ===="):
        raise spicerun.SimulationError("no rule under the tank loads title")
    stop = next((index for index in range(start, len(lines)) if lines[index].startswith("* ====")), None)
    if stop is None:
        raise spicerun.SimulationError("no section after the tank loads")
    return "".join(lines[:start]) + STANDIN_LOADS + "\n" + "".join(lines[stop:])


def oscillator_run(name, code, vctrl, step_v=0.0, stop_ns=TUNE_STOP_NS, step_ns=None, ctrl_step_v=0.0,
                   steps=STEPS_A_CYCLE, top_loads=False):
    """One run of the oscillator deck; returns the waveform and the CPU time.

    Without step_ns the supply step and the control step fall after the end.
    With top_loads the tank drives the first two div2_cml stages and outbuf
    as the top level wires them, else the 85 fF stand-ins.
    """
    after_end = 2 * stop_ns
    values = {**band_values(code), "vctrl_v": f"{vctrl:.5f}", "step_v": step_v,
              "step_ns": step_ns if step_ns is not None else after_end, "edge_ns": EDGE_NS,
              "stop_ns": stop_ns, "tmax_ps": f"{1e12 / (TARGET_HZ * 1.15) / steps:.3f}",
              "ctrl_step_v": ctrl_step_v, "ctrl_step_ns": CTRL_STEP_NS if ctrl_step_v else after_end}
    text = (spicerun.ROOT / "bench" / f"{DECK}.spice").read_text()
    if not top_loads:
        text = standin_loads(text)
    where = spicerun.corner()
    folder = spicerun.run_folder(name)
    (folder / "header.spice").write_text(f"* corner {where['name']}\n.include {where['header']}\n")
    levels = "".join(f".include {path}\n" for path in spicerun.LEVELS)
    (folder / "cells.spice").write_text(f"* cells\n.include {where['netlist']}\n{levels}")
    _, folder, seconds = spicerun.run(name, spicerun.set_params(text, values))
    waves = measure.read_wrdata(folder / "oscillator.txt", ["vdiff", "v(vreg)", "v(vdd)", "i(vctrl)"],
                                min_rows=100)
    return waves, seconds


def tuned_frequency(name, code, vctrl, top_loads=False):
    waves, seconds = oscillator_run(name, code, vctrl, top_loads=top_loads)
    start, stop = (edge * 1e-9 for edge in TUNE_WINDOW_NS)
    return cycle_frequency(waves["time"], waves["vdiff"], start, stop), seconds


def step_capacitance(time, current, step_time, step_v, window, signal=None):
    """Capacitance that a control step of step_v at step_time charges within window.

    current is the source's branch current (negative while it charges the
    node). The mean current over the window ahead of the step is taken off.
    Given the oscillator's signal, both windows are cut to whole cycles at
    its rising crossings, since the current carries the oscillation at about
    1 mA peak to peak and a part cycle moved the reading by 15 to 20 %.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if step_v == 0:
        raise ValueError("a control step of 0 V gives no capacitance")
    if step_time - window < time[0] or step_time + window > time[-1]:
        raise measure.WaveformError("capacitance window lies outside the record")
    before, start, stop = step_time - window, step_time, step_time + window
    if signal is not None:
        edges = measure.crossings(time, np.asarray(signal, dtype=float), 0.0)
        ahead = edges[(edges >= before) & (edges <= step_time)]
        after = edges[(edges > step_time) & (edges <= stop)]
        if len(ahead) < 2 or len(after) < 1:
            raise measure.WaveformError("too few oscillator cycles in the capacitance windows")
        before, start, stop = ahead[0], ahead[-1], after[-1]
    baseline = measure.window_mean(time, current, before, start)
    charge = -(measure.window_mean(time, current, start, stop) - baseline) * (stop - start)
    return charge / step_v


def control_run(name, code, vctrl, ctrl_step_v):
    """Frequency at vctrl and the capacitance at vctrl, from one run."""
    waves, seconds = oscillator_run(name, code, vctrl, stop_ns=CTRL_STEP_NS + EDGE_NS + CTRL_CHARGE_NS + 0.5,
                                    ctrl_step_v=ctrl_step_v)
    start, stop = (edge * 1e-9 for edge in TUNE_WINDOW_NS)
    hz = cycle_frequency(waves["time"], waves["vdiff"], start, stop)
    farad = step_capacitance(waves["time"], waves["i(vctrl)"], CTRL_STEP_NS * 1e-9, ctrl_step_v,
                             (EDGE_NS + CTRL_CHARGE_NS) * 1e-9, waves["vdiff"])
    print(f"# band {code:2d} at {vctrl:.4f} V: {hz / 1e9:.5f} GHz, {farad * 1e15:.0f} fF at vctrl")
    return hz, farad, seconds


class Tuner:
    """Oscillator frequency at a band and control voltage, each point run once."""

    def __init__(self, prefix, top_loads=False):
        self.prefix = prefix
        self.top_loads = top_loads
        self.points = {}
        self.seconds = 0.0

    def frequency(self, code, vctrl):
        key = (code, round(vctrl, 5))
        if key not in self.points:
            name = f"{self.prefix}_b{code:02d}_{round(vctrl * 1e4):05d}"
            self.points[key], seconds = tuned_frequency(name, code, vctrl, self.top_loads)
            self.seconds += seconds
            print(f"# band {code:2d} at {vctrl:.4f} V: {self.points[key] / 1e9:.5f} GHz")
        return self.points[key]

    def frequencies(self, pairs):
        return [self.frequency(*pair) for pair in pairs]


def search_band(tuner, tap_v=TAP_V, target=TARGET_HZ):
    """Band nearest the target at the search tap, as the calibration keeps it."""
    band, _ = nearest_band(lambda code: tuner.frequency(code, tap_v), target=target)
    return band


def nearest_band(frequency, start=BAND_START, step_hz=BAND_STEP_HZ, target=TARGET_HZ,
                 bands=1 << BAND_BITS, runs=BAND_RUNS):
    """Band that the binary search and neighbour compare keep, and the frequencies run.

    A higher code adds bank capacitance and lowers the frequency. The band is
    decided once two neighbouring codes bracket the target, or at code 0
    below it or the last code above it; then the nearer of the pair is kept,
    the lower code on a tie. Every code adds about the same capacitance, so
    1/f^2 is close to linear in the code, and each next code is interpolated
    on it from the two codes nearest the target (from step_hz while only one
    is known).
    """
    found = {}

    def decided():
        for code in sorted(found):
            if code + 1 in found and found[code] >= target > found[code + 1]:
                return min((abs(found[code] - target), code), (abs(found[code + 1] - target), code + 1))[1]
        if found.get(0, target) < target:
            return 0
        if found.get(bands - 1, 0.0) >= target:
            return bands - 1
        return None

    code = start
    for _ in range(runs):
        found[code] = frequency(code)
        if not found[code] > 0:
            raise ValueError(f"band {code} gives {found[code]} Hz")
        band = decided()
        if band is not None:
            return band, found

        # next code on 1/f^2 against the code
        near = sorted(found, key=lambda known: abs(found[known] - target))[:2]
        inverse = {known: found[known] ** -2 for known in near}
        if len(near) == 1:
            slope = 2 * step_hz / found[near[0]] * inverse[near[0]]
        else:
            slope = (inverse[near[1]] - inverse[near[0]]) / (near[1] - near[0])
        if not slope > 0:
            raise ValueError(f"band frequencies do not fall with the code: {found}")
        estimate = near[0] + (target ** -2 - inverse[near[0]]) / slope
        low = min(max(math.floor(estimate), 0), bands - 2)
        fresh = [trial for trial in sorted((low, low + 1), key=lambda trial: abs(trial - estimate))
                 if trial not in found]
        if not fresh:
            raise ValueError(f"bands {low} and {low + 1} do not bracket the target: {found}")
        code = fresh[0]
    raise ValueError(f"band search used {runs} runs: {found}")


def solve_lock(frequency, first_v, first_hz, target=TARGET_HZ, gain_guess=GAIN_GUESS,
               steps=LOCK_STEPS, close_hz=LOCK_CLOSE_HZ, limits=VCTRL_RANGE):
    """Control voltage at which frequency(v) reaches the target, by secant steps.

    Returns the voltage, the frequency there and the points tried. Raises
    ValueError when the target is not reached within the steps or the range.
    """
    points = [(first_v, first_hz)]
    volts = first_v + (target - first_hz) / gain_guess
    for _ in range(steps):
        if not limits[0] <= volts <= limits[1]:
            raise ValueError(f"lock search left the control range at {volts:.3f} V")
        points.append((volts, frequency(volts)))
        if abs(points[-1][1] - target) <= close_hz:
            return volts, points[-1][1], points
        (v0, f0), (v1, f1) = sorted(points, key=lambda point: abs(point[1] - target))[:2]
        if f1 == f0:
            raise ValueError("two lock search points give the same frequency")
        volts = v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    raise ValueError(f"lock search ended {abs(points[-1][1] - target) / 1e6:.1f} MHz from the target")


def lock_point(tuner, code, tap_v=TAP_V):
    tap_hz = tuner.frequency(code, tap_v)
    volts, hz, _ = solve_lock(lambda v: tuner.frequency(code, v), tap_v, tap_hz)
    return volts, hz


# ---------------------------------------------------------------- main

def main():
    spicerun.corner()
    tuner = Tuner("tune", top_loads=True)

    band = search_band(tuner)
    lock_v, lock_hz = lock_point(tuner, band)
    spicerun.emit("band", band)
    spicerun.emit("vctrl_lock_v", lock_v)
    spicerun.emit("f_tune_ghz", lock_hz / 1e9)

    # The regulator's error amplifier settles with a tail of about 150 ns after
    # the oscillator starts, which moves the frequency by a few MHz over the
    # run. A second run without the step follows the same start exactly, so
    # the frequency that the step changes is read from it at the same instants.
    # Both runs keep 50 steps a cycle. With the dividers on the tank, 25 steps
    # read the shift 0.007 % low at ff.
    with ThreadPoolExecutor(max_workers=MAX_RUNS) as pool:
        runs = [pool.submit(oscillator_run, name, band, lock_v, step_v=volts, stop_ns=STOP_NS, step_ns=STEP_NS,
                            top_loads=True)
                for name, volts in (("step", STEP_V), ("flat", 0.0))]
        (step, step_seconds), (flat, flat_seconds) = (run.result() for run in runs)
    before = [edge * 1e-9 for edge in BEFORE_NS]
    after = [edge * 1e-9 for edge in AFTER_NS]

    f_before = cycle_frequency(flat["time"], flat["vdiff"], *after)
    f_after = cycle_frequency(step["time"], step["vdiff"], *after)
    vreg_before = window_average(flat["time"], flat["v(vreg)"], *after)
    vreg_after = window_average(step["time"], step["v(vreg)"], *after)

    # settling checks: the shift in each half of the window, and the drift
    # of the run without the step from before the step to after it
    middle = sum(after) / 2
    shifts = [cycle_frequency(step["time"], step["vdiff"], *half) - cycle_frequency(flat["time"], flat["vdiff"], *half)
              for half in ((after[0], middle), (middle, after[1]))]
    pre_step = cycle_frequency(flat["time"], flat["vdiff"], *before)

    spicerun.emit("f_before_ghz", f_before / 1e9, digits=9)
    spicerun.emit("f_after_ghz", f_after / 1e9, digits=9)
    spicerun.emit("pushing_pct", pushing_pct(f_before, f_after))
    spicerun.emit("pushing_mhz", (f_after - f_before) / 1e6)
    spicerun.emit("shift_settling_pct", abs(shifts[1] - shifts[0]) / f_before * 100)
    spicerun.emit("start_drift_pct", pushing_pct(pre_step, f_before))
    spicerun.emit("vreg_before_v", vreg_before, digits=7)
    spicerun.emit("vreg_after_v", vreg_after, digits=7)
    spicerun.emit("vreg_shift_mv", abs(vreg_after - vreg_before) * 1e3)
    spicerun.emit("vreg_pre_step_v", window_average(step["time"], step["v(vreg)"], *before), digits=7)
    print(f"# {len(tuner.points)} tune runs {tuner.seconds:.0f} s, step run {step_seconds:.0f} s, "
          f"flat run {flat_seconds:.0f} s of CPU")
    spicerun.emit("cpu_s", tuner.seconds + step_seconds + flat_seconds)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.WaveformError, ValueError) as error:
        print(f"supply bench failed: {error}", file=sys.stderr)
        sys.exit(1)
