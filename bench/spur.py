#!/usr/bin/env python3
# ============================================================================
# spur.py        reference spur and static phase at the lock offset
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spicerun
import supply

# ---------------------------------------------------------------- settings

REF_HZ         = 125e6
CODE           = 11          # pump code out of reset, before trim
TAP            = 3           # tap code out of reset, force low
GAIN_SPAN_V    = 0.05
CTRL_STEP_V    = 0.02
SETTLE_CYCLES  = 3
MEASURE_CYCLES = 4
SEARCH_RUNS    = 10
SEARCH_STEP_PS = 10.0
CLOSE_PS       = 0.5
TONE_POINTS    = 512         # samples a reference cycle for the tone

# Varactor current into vctrl with the oscillator running, averaged over
# whole cycles once the gate bias has settled (design review of the first
# loop, L1). No ff figure was measured, so the tt one stands in, because the
# leakage only falls at -40 C.
VARACTOR_NA = {"tt": 13.0, "ss": 32.0, "ff": 13.0}

DECK = "spur_pump"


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


def tone_amplitude(time, signal, freq, start, cycles, points=TONE_POINTS):
    """Peak amplitude of the component at freq over whole cycles from start.

    The straight line through the window's end points is taken off first. For
    a periodic signal on a linear drift the end points differ by the drift
    alone, so the drift does not leak into the tone.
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
    phasor = np.sum(values * np.exp(-2j * np.pi * freq * (grid - start))) / count
    return 2 * abs(phasor)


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


def zero_charge_offset(charge, first_ps=0.0, step_ps=SEARCH_STEP_PS, runs=SEARCH_RUNS, close_ps=CLOSE_PS):
    """Offset at which charge(offset) is zero, by secant steps, then false position.

    charge rises with the offset (feedback late draws up pulses), which sets
    the direction of the second point. Once two points of opposite sign are
    found, the closest such pair is narrowed, because the charge carries
    some tenths of a femtocoulomb of noise near zero and a secant through
    two noisy points can run away. Returns the offset and the points tried;
    raises ValueError when the runs are used up first.
    """
    points = [(first_ps, charge(first_ps))]
    offset = first_ps - step_ps if points[0][1] > 0 else first_ps + step_ps
    for _ in range(runs - 1):
        points.append((offset, charge(offset)))
        best = min(points, key=lambda point: abs(point[1]))
        pairs = [(low, high) for low in points for high in points if low[1] < 0 < high[1]]
        if pairs:
            (x0, q0), (x1, q1) = min(pairs, key=lambda pair: abs(pair[1][0] - pair[0][0]))
            offset = x0 - q0 * (x1 - x0) / (q1 - q0)
            if abs(x1 - x0) <= close_ps or abs(offset - best[0]) <= close_ps:
                return offset, points
            if any(abs(offset - x) < close_ps / 4 for x, _ in points):
                offset = (x0 + x1) / 2
            continue
        (x0, q0), (x1, q1) = sorted(points, key=lambda point: abs(point[1]))[:2]
        if q1 == q0:
            raise ValueError(f"charge is the same at {x0:.2f} and {x1:.2f} ps")
        offset = x0 - q0 * (x1 - x0) / (q1 - q0)
        if abs(offset - x0) <= close_ps:
            return offset, points
    raise ValueError(f"no zero-charge offset within {runs} runs (last {offset:.2f} ps)")


def spur_dbc(gain_hz_per_v, amplitude_v, ref_hz=REF_HZ):
    """Reference sideband of narrowband FM, 20 log10(K A / (2 f_ref))."""
    if not gain_hz_per_v > 0 or not amplitude_v > 0 or not ref_hz > 0:
        raise ValueError(f"gain, amplitude and reference must be positive "
                         f"({gain_hz_per_v}, {amplitude_v}, {ref_hz})")
    return 20 * math.log10(gain_hz_per_v * amplitude_v / (2 * ref_hz))


def static_phase(ref_edges, fb_edges, cycles):
    """Mean of fb minus ref over the last cycles, in s."""
    times, errors = measure.phase_errors(ref_edges, fb_edges)
    if len(errors) < cycles:
        raise measure.WaveformError(f"{len(errors)} paired edges, {cycles} needed")
    return float(np.mean(errors[-cycles:]))


# ---------------------------------------------------------------- oscillator gain

def gain_and_capacitance(tuner, band, lock_v):
    """Tuning gain in Hz/V across the lock voltage, and the capacitance at vctrl."""
    low, high = lock_v - GAIN_SPAN_V / 2, lock_v + GAIN_SPAN_V / 2
    f_low, c_low, s_low = supply.control_run(f"gain_{round(low * 1e4):05d}", band, low, CTRL_STEP_V)
    f_high, c_high, s_high = supply.control_run(f"gain_{round(high * 1e4):05d}", band, high, CTRL_STEP_V)
    return (f_high - f_low) / (high - low), (c_low + c_high) / 2, s_low + s_high


# ---------------------------------------------------------------- pump runs

class Pump:
    def __init__(self, lock_v, c_ctrl, i_ctrl, vdd):
        self.values = {"vlock": f"{lock_v:.5f}", "c_ctrl": f"{c_ctrl:.5g}", "i_ctrl": f"{i_ctrl:.5g}",
                       "cycles": SETTLE_CYCLES + MEASURE_CYCLES, "ref_mhz": REF_HZ / 1e6,
                       **{f"icp{bit}": CODE >> bit & 1 for bit in range(5)},
                       **{f"tap{bit}": TAP >> bit & 1 for bit in range(3)}}
        self.half = vdd / 2
        self.seconds = 0.0
        self.runs = 0

    def run(self, offset_ps):
        self.runs += 1
        name = f"pump{self.runs:02d}"
        _, folder, seconds = spicerun.plain(DECK, name, {**self.values, "offset_ps": f"{offset_ps:.4f}"},
                                            stdcells=True)
        self.seconds += seconds
        waves = measure.read_wrdata(folder / "pump.txt", ["v(ref)", "v(fb)", "v(vctrl)", "i(vlpf)"], min_rows=100)
        waves["ref_edges"] = measure.crossings(waves["time"], waves["v(ref)"], self.half)
        waves["fb_edges"] = measure.crossings(waves["time"], waves["v(fb)"], self.half)
        charge, start, stop = charge_per_cycle(waves["time"], waves["i(vlpf)"], waves["ref_edges"], MEASURE_CYCLES)
        waves.update(charge=charge, start=start, stop=stop)
        print(f"# fb offset {offset_ps:8.3f} ps: {charge * 1e15:9.4f} fC a cycle into the filter")
        return waves


# ---------------------------------------------------------------- main

def main():
    where = spicerun.corner()
    tuner = supply.Tuner("tune")

    band = supply.search_band(tuner)
    lock_v, _ = supply.lock_point(tuner, band)
    gain, c_ctrl, seconds = gain_and_capacitance(tuner, band, lock_v)
    cpu = tuner.seconds + seconds
    if where["name"] not in VARACTOR_NA:
        raise spicerun.SimulationError(f"no varactor current for corner {where['name']}")
    i_ctrl = VARACTOR_NA[where["name"]] * 1e-9

    pump = Pump(lock_v, c_ctrl, i_ctrl, where["vdd"])
    offset, _ = zero_charge_offset(lambda offset_ps: pump.run(offset_ps)["charge"])
    waves = pump.run(offset)
    cpu += pump.seconds

    amplitude = tone_amplitude(waves["time"], waves["v(vctrl)"], REF_HZ, waves["start"], MEASURE_CYCLES)
    phase = static_phase(waves["ref_edges"], waves["fb_edges"], MEASURE_CYCLES)

    spicerun.emit("band", band)
    spicerun.emit("vctrl_lock_v", lock_v)
    spicerun.emit("kvco_mhz_per_v", gain / 1e6)
    spicerun.emit("cvctrl_ff", c_ctrl * 1e15)
    spicerun.emit("ivaractor_na", i_ctrl * 1e9)
    spicerun.emit("pump_code", CODE)
    spicerun.emit("lock_offset_ps", offset)
    spicerun.emit("residual_charge_fc", waves["charge"] * 1e15)
    spicerun.emit("static_phase_ps", abs(phase) * 1e12)
    spicerun.emit("phase_mean_ps", phase * 1e12)
    spicerun.emit("ripple_mv", amplitude * 1e3)
    spicerun.emit("spur_dbc", spur_dbc(gain, amplitude))
    spicerun.emit("pump_runs", pump.runs)
    spicerun.emit("cpu_s", cpu)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.WaveformError, ValueError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
