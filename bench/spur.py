#!/usr/bin/env python3
# ============================================================================
# spur.py        reference spur and static phase at the lock offset
# ============================================================================

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spicerun
import supply

# ---------------------------------------------------------------- pump DAC

def dac_current(code):
    """Nominal pump current at a code of the 6-bit DAC, in A."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 63:
        raise ValueError(f"pump code must be an integer from 0 to 63, got {code!r}")
    if code < 32:
        return 125e-6 + 5e-6 * code
    return 285e-6 + 10e-6 * (code - 32)


# ---------------------------------------------------------------- settings

REF_HZ         = 125e6
CODE           = 29          # pump code out of reset, before trim
TAP            = 4           # tap code out of reset (the search tap), force low
PUMP_A         = dac_current(CODE)

GAIN_GUESS     = 150e6       # Hz/V, first step of the lock search
GAIN_SPAN_V    = 0.05
CTRL_STEP_V    = 0.02
LOCK_RUNS      = 6

MEASURE_CYCLES = 1           # from half a period after the first reference edge
TMAX_PS        = 10          # 20 ps moves the lock offset by 0.64 ps at ss
WIRE_F         = 6e-15       # Cw_vctrl in the pump deck
SEARCH_RUNS    = 8
# A second run within 2 ps of the zero carries the figures to it within
# 0.2 ps (tt samples 4 and 6 against their three-run search), so the third
# run is left out.
CLOSE_PS       = 2.0
TONE_POINTS    = 512         # samples a reference cycle for the tone

# Varactor current into vctrl with the oscillator running, averaged over
# whole cycles once the gate bias has settled (design review of the first
# loop, L1). No ff figure was measured, so the tt one stands in, because the
# leakage only falls at -40 C.
VARACTOR_NA = {"tt": 13.0, "ss": 32.0, "ff": 13.0}

# Net charge a ps of offset over PUMP_A, for the first secant step. Taken
# from the pump runs of the ss corner and the tt samples, where the pump
# current at the corner differs from its nominal value. The tt figure was
# fitted at code 11 of the 5-bit pump (262.5 uA), and the first two runs of
# the 30 tt samples at code 29 read 1.06 on average against 270 uA.
FIRST_SLOPE = {"tt": 1.05, "ss": 0.87}

DECK = "spur_pump"

# A mismatch sample can leave the bias block's operating point singular at
# the first Newton step, which gmin stepping then converges. The warning is
# let through only when a converged operating point follows it.
SINGULAR = r"Warning: singular matrix"


# ---------------------------------------------------------------- measurement

def check_waveform(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1 or len(time) < 2:
        raise measure.WaveformError("time and signal differ in shape or are empty")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise measure.WaveformError("non-finite sample in the waveform")
    if np.any(np.diff(time) <= 0):
        raise measure.WaveformError("time does not increase")
    return time, signal


def tone_phasor(time, signal, freq, start, cycles, points=TONE_POINTS):
    """Complex peak amplitude of the component at freq over whole cycles from start.

    The straight line through the window's end points is taken off first. For
    a periodic signal on a linear drift the end points differ by the drift
    alone, so the drift does not leak into the tone. The phase is taken
    against start.
    """
    time, signal = check_waveform(time, signal)
    stop = start + cycles / freq
    if cycles < 1 or start < time[0] or stop > time[-1]:
        raise measure.WaveformError(f"window of {cycles} cycles from {start:.4g} s lies outside the record")
    count = int(cycles) * points
    grid = start + np.arange(count) / (points * freq)
    values = np.interp(grid, time, signal)
    last = np.interp(stop, time, signal)
    values = values - (last - values[0]) * (grid - start) / (stop - start)
    return 2 * np.sum(values * np.exp(-2j * np.pi * freq * (grid - start))) / count


def tone_amplitude(time, signal, freq, start, cycles, points=TONE_POINTS):
    """Peak amplitude of the component at freq over whole cycles from start."""
    return abs(tone_phasor(time, signal, freq, start, cycles, points))


def charge_per_cycle(time, current, ref_edges, cycles):
    """Mean charge a cycle over the last whole cycles of the record.

    Each cycle runs from half a period after one reference edge to half a
    period after the next, while the pump is idle.
    """
    time, current = check_waveform(time, current)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if len(ref_edges) < cycles + 1:
        raise measure.WaveformError(f"{len(ref_edges)} reference edges, {cycles + 1} needed")
    period = float(np.median(np.diff(ref_edges)))
    start = ref_edges[-cycles - 1] + period / 2
    stop = ref_edges[-1] + period / 2
    if stop > time[-1]:
        start, stop = start - period, stop - period
        if len(ref_edges) < cycles + 2:
            raise measure.WaveformError("record ends before the last whole cycle")
    return measure.window_mean(time, current, start, stop) * (stop - start) / cycles, start, stop


def node_charge(time, current, voltage, capacitance, ref_edges, cycles):
    """Charge a cycle into the filter and the capacitance at its input, and the window.

    A pump pulse lands on the control node's capacitance first and reaches
    the filter through its resistor over some ten nanoseconds, so the charge
    on that capacitance is added. Both read zero at the same offset once
    settled, and the sum settles within the first cycle.
    """
    time, voltage = check_waveform(time, voltage)
    charge, start, stop = charge_per_cycle(time, current, ref_edges, cycles)
    step = np.interp(stop, time, voltage) - np.interp(start, time, voltage)
    return charge + capacitance * step / cycles, start, stop


def zero_charge_offset(charge, slope, first_ps=0.0, runs=SEARCH_RUNS, close_ps=CLOSE_PS):
    """Offset at which charge(offset) is zero, by secant steps, then false position.

    The second point is a step along the expected slope (charge a ps). Once
    two points of opposite sign are found, the narrowest such pair is used,
    because the charge carries some tenths of a femtocoulomb of noise near
    zero and a secant through two noisy points can run away. The search ends
    when the estimate lies within close_ps of a point already run. Returns the
    estimate and the points tried; raises ValueError when the runs are used
    up first.
    """
    if not slope > 0:
        raise ValueError(f"expected charge slope must be positive, got {slope}")
    points = [(first_ps, charge(first_ps))]
    offset = first_ps - points[0][1] / slope
    for _ in range(runs - 1):
        points.append((offset, charge(offset)))
        (x0, q0), (x1, q1) = measure.nearest_pair(points)
        if q1 == q0:
            raise ValueError(f"charge is the same at {x0:.2f} and {x1:.2f} ps")
        offset = x0 - q0 * (x1 - x0) / (q1 - q0)
        if min(abs(offset - x) for x, _ in points) <= close_ps:
            return offset, points
    raise ValueError(f"no zero-charge offset within {runs} runs (last {offset:.2f} ps)")


def at_zero(points, values, offset):
    """values (one a point) carried linearly to offset from the pair that measure.nearest_pair picks."""
    (x0, _), (x1, _) = measure.nearest_pair(points)
    if x0 == x1:
        raise ValueError(f"both points of the pair lie at {x0:.3f} ps")
    share = (offset - x0) / (x1 - x0)
    return values[x0] + share * (values[x1] - values[x0])


def spur_dbc(gain_hz_per_v, amplitude_v, ref_hz=REF_HZ):
    """Reference sideband of narrowband FM, 20 log10(K A / (2 f_ref))."""
    if not gain_hz_per_v > 0 or not amplitude_v > 0 or not ref_hz > 0:
        raise ValueError(f"gain, amplitude and reference must be positive "
                         f"({gain_hz_per_v}, {amplitude_v}, {ref_hz})")
    return 20 * math.log10(gain_hz_per_v * amplitude_v / (2 * ref_hz))


def first_slope(corner):
    """Expected charge a ps of offset at the corner, in C, for the first secant step."""
    return PUMP_A * 1e-12 * FIRST_SLOPE.get(corner, 1.0)


def singular_recovered(lines):
    """Singular-matrix warnings of a log that a converged operating point follows.

    Raises SimulationError for a warning with no convergence note after it.
    """
    recovered, pending = 0, 0
    for line in lines:
        line = line.strip()
        if re.match(SINGULAR, line, re.IGNORECASE):
            pending += 1
        elif spicerun.OP_RECOVERED.match(line):
            recovered, pending = recovered + pending, 0
    if pending:
        raise spicerun.SimulationError(f"{pending} singular matrix warnings with no converged operating point after them")
    return recovered


def static_phase(ref_edges, fb_edges, cycles):
    """Mean of fb minus ref over the last cycles, in s."""
    times, errors = measure.phase_errors(ref_edges, fb_edges)
    if len(errors) < cycles:
        raise measure.WaveformError(f"{len(errors)} paired edges, {cycles} needed")
    return float(np.mean(errors[-cycles:]))


# ---------------------------------------------------------------- band and lock point

def lock_point(control, first_v, first_hz, target=supply.TARGET_HZ, gain_guess=GAIN_GUESS,
               close_hz=supply.LOCK_CLOSE_HZ, span=GAIN_SPAN_V, runs=LOCK_RUNS, limits=supply.VCTRL_RANGE):
    """Lock voltage, gain and capacitance at vctrl from a pair of control runs span apart.

    control(v) returns the frequency and the capacitance at v. The pair's
    frequencies give the gain and, by interpolation, the lock voltage, which
    must lie within close_hz of the pair's centre. Each run goes where the
    secant through the two points nearest the target (the search tap first)
    puts the lock voltage, half a span towards the tap, or completes a pair
    about it.
    """
    points = {round(first_v, 5): (first_hz, None)}
    estimate = first_v + (target - first_hz) / gain_guess
    estimate = min(max(estimate, limits[0] + span / 2), limits[1] - span / 2)
    volts = estimate - math.copysign(span / 2, estimate - first_v)

    for _ in range(runs):
        volts = round(volts, 5)
        if not limits[0] <= volts <= limits[1]:
            raise ValueError(f"lock search left the control range at {volts:.3f} V")
        points[volts] = control(volts)

        # a pair about the lock voltage
        for low in sorted(points):
            high = round(low + span, 5)
            if points[low][1] is None or high not in points:
                continue
            (f_low, c_low), (f_high, c_high) = points[low], points[high]
            if not f_high > f_low:
                raise ValueError(f"frequency does not rise from {low:.4f} to {high:.4f} V")
            pair_gain = (f_high - f_low) / span
            lock_v = low + (target - f_low) / pair_gain
            if abs(lock_v - low - span / 2) * pair_gain <= close_hz:
                return lock_v, pair_gain, (c_low + c_high) / 2

        # A first run that lands on the search tap replaces its point, so the
        # secant has one point; a run a span towards the target pairs it.
        if len(points) < 2:
            (only_v, (only_hz, _)), = points.items()
            volts = only_v + math.copysign(span, target - only_hz)
            continue

        # secant estimate, then the next run
        (v0, (f0, _)), (v1, (f1, _)) = sorted(points.items(), key=lambda point: abs(point[1][0] - target))[:2]
        if f1 == f0:
            raise ValueError(f"frequency is the same at {v0:.4f} and {v1:.4f} V")
        gain = (f1 - f0) / (v1 - v0)
        estimate = v0 + (target - f0) / gain
        partners = [(abs(known + side * span / 2 - estimate), round(known + side * span, 5))
                    for known, (_, farad) in points.items() if farad is not None for side in (-1, 1)]
        partners = [(distance, partner) for distance, partner in partners
                    if distance * abs(gain) <= close_hz and partner not in points]
        if partners:
            volts = min(partners)[1]
        else:
            volts = estimate - math.copysign(span / 2, estimate - first_v)
            if round(volts, 5) in points:
                volts = estimate + math.copysign(span / 2, estimate - first_v)
    raise ValueError(f"no control pair about the lock voltage within {runs} runs")


class Oscillator:
    """Runs of the oscillator deck in one band, with their CPU time."""

    def __init__(self):
        self.band = None
        self.runs = 0
        self.seconds = 0.0

    def tune(self, band, vctrl):
        hz, seconds = supply.tuned_frequency(f"tune_b{band:02d}_{round(vctrl * 1e4):05d}", band, vctrl)
        self.runs += 1
        self.seconds += seconds
        print(f"# band {band:2d} at {vctrl:.4f} V: {hz / 1e9:.5f} GHz")
        return hz

    def control(self, vctrl):
        hz, farad, seconds = supply.control_run(f"gain_{round(vctrl * 1e4):05d}", self.band, vctrl, CTRL_STEP_V)
        self.runs += 1
        self.seconds += seconds
        return hz, farad


# ---------------------------------------------------------------- pump runs

class Pump:
    def __init__(self, lock_v, c_ctrl, i_ctrl, vdd):
        self.values = {"vlock": f"{lock_v:.5f}", "c_ctrl": f"{c_ctrl:.5g}", "i_ctrl": f"{i_ctrl:.5g}",
                       "cycles": MEASURE_CYCLES, "ref_mhz": REF_HZ / 1e6, "tmax_ps": TMAX_PS,
                       **{f"icp{bit}": CODE >> bit & 1 for bit in range(6)},
                       **{f"tap{bit}": TAP >> bit & 1 for bit in range(3)}}
        self.node_f = c_ctrl + WIRE_F
        self.half = vdd / 2
        self.seconds = 0.0
        self.runs = {}

    def run(self, offset_ps):
        name = f"pump{len(self.runs) + 1:02d}"
        _, folder, seconds = spicerun.plain(DECK, name, {**self.values, "offset_ps": f"{offset_ps:.4f}"},
                                            stdcells=True, tolerated=(SINGULAR,))
        self.seconds += seconds
        if singular_recovered((folder / f"{name}.log").read_text().splitlines()):
            print(f"# {name}: singular matrix before gmin stepping converged the operating point")
        waves = measure.read_wrdata(folder / "pump.txt", ["v(ref)", "v(fb)", "v(vctrl)", "i(vlpf)"], min_rows=100)
        time = waves["time"]
        ref_edges = measure.crossings(time, waves["v(ref)"], self.half)
        fb_edges = measure.crossings(time, waves["v(fb)"], self.half)
        charge, start, _ = node_charge(time, waves["i(vlpf)"], waves["v(vctrl)"], self.node_f, ref_edges,
                                       MEASURE_CYCLES)
        self.runs[offset_ps] = {
            "charge": charge,
            "start":  start,
            "phase":  static_phase(ref_edges, fb_edges, MEASURE_CYCLES),
            "tone":   tone_phasor(time, waves["v(vctrl)"], REF_HZ, start, MEASURE_CYCLES),
        }
        print(f"# fb offset {offset_ps:8.3f} ps: {charge * 1e15:9.4f} fC a cycle into vctrl")
        return charge

    def at(self, offset_ps):
        """Static phase, tone amplitude and the nearest run's charge, carried to offset_ps."""
        points = [(offset, run["charge"]) for offset, run in self.runs.items()]
        starts = [run["start"] for run in self.runs.values()]
        if max(starts) - min(starts) > 1e-12:
            raise measure.WaveformError("pump runs measure over different windows")
        phase = at_zero(points, {offset: run["phase"] for offset, run in self.runs.items()}, offset_ps)
        tone = at_zero(points, {offset: run["tone"] for offset, run in self.runs.items()}, offset_ps)
        nearest = min(self.runs, key=lambda offset: abs(offset - offset_ps))
        return phase, abs(tone), self.runs[nearest]["charge"]


# ---------------------------------------------------------------- main

def main():
    where = spicerun.corner()
    if where["name"] not in VARACTOR_NA:
        raise spicerun.SimulationError(f"no varactor current for corner {where['name']}")
    i_ctrl = VARACTOR_NA[where["name"]] * 1e-9

    oscillator = Oscillator()
    band, found = supply.nearest_band(lambda code: oscillator.tune(code, supply.TAP_V))
    oscillator.band = band
    lock_v, gain, c_ctrl = lock_point(oscillator.control, supply.TAP_V, found[band])

    pump = Pump(lock_v, c_ctrl, i_ctrl, where["vdd"])
    offset, _ = zero_charge_offset(pump.run, first_slope(where["name"]))
    phase, amplitude, residual = pump.at(offset)

    spicerun.emit("band", band)
    spicerun.emit("vctrl_lock_v", lock_v)
    spicerun.emit("kvco_mhz_per_v", gain / 1e6)
    spicerun.emit("cvctrl_ff", c_ctrl * 1e15)
    spicerun.emit("ivaractor_na", i_ctrl * 1e9)
    spicerun.emit("pump_code", CODE)
    spicerun.emit("lock_offset_ps", offset)
    spicerun.emit("residual_charge_fc", residual * 1e15)
    spicerun.emit("static_phase_ps", abs(phase) * 1e12)
    spicerun.emit("phase_mean_ps", phase * 1e12)
    spicerun.emit("ripple_mv", amplitude * 1e3)
    spicerun.emit("spur_dbc", spur_dbc(gain, amplitude))
    spicerun.emit("oscillator_runs", oscillator.runs)
    spicerun.emit("pump_runs", len(pump.runs))
    spicerun.emit("cpu_s", oscillator.seconds + pump.seconds)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.WaveformError, ValueError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
