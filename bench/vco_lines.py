# ============================================================================
# vco_lines.py        frequency noise of the lines into the oscillator
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spicerun

# ---------------------------------------------------------------- settings

OFFSETS_HZ    = (1e6, 4e6)
WINDOW_CYCLES = 200
FIRST_S       = 200e-9
WINDOW_S      = 52e-9
RISE_S        = 1e-9
SETTLED_SHARE = 0.05
SETTLED_HZ    = 10e3

# Lines in the order in which the push deck steps them, with the step and
# the wait after it. The waits hold each window's mean within about 1 % of
# the settled step at tt and ss, where the varactor's gates settle through
# their bias resistors with time constants of 25 to 35 ns. A step of vsd
# couples into those gates through the drawn varactor's capacitance, and the
# frequency recovers from that dip over about 80 ns at ss.
LINES = [
    # name        step      wait
    ("vreg",      5e-3,     100e-9),
    ("tail",      2e-3,     50e-9),
    ("gates_a",   10e-3,    100e-9),
    ("vhigh",     10e-3,    60e-9),
    ("vlow",      20e-3,    50e-9),
    ("vsd",       50e-3,    90e-9),
    ("vplate",    50e-3,    20e-9),
    ("pb0",       50e-3,    30e-9),
    ("pb1",       50e-3,    30e-9),
    ("pb2",       50e-3,    50e-9),
    ("pb3",       50e-3,    60e-9),
]
TANK_BIAS = [name for name, _, _ in LINES[2:]]

NODES = {
    "vreg":    "vreg, core supply",
    "tail":    "xvco.tg, tail gate after the filter",
    "gates_a": "vreg through XRAP and XRAN, section A gates",
    "vhigh":   "xvar.xdrawn.vhigh, section B gates",
    "vlow":    "xvar.xdrawn.vlow, section C gates",
    "vsd":     "xvar.xdrawn.vsd, section A source and drain",
    "vplate":  "xbank.vplate",
    "pb0":     "xbank.pb0, bit 0 plates",
    "pb1":     "xbank.pb1, bit 1 plates",
    "pb2":     "xbank.pb2, bit 2 plates",
    "pb3":     "xbank.pb3, bit 3 plates",
}

PINS = {"vreg_v": "op_vreg", "tg_v": "op_tg", "vhigh_v": "op_vhigh", "vlow_v": "op_vlow", "vsd_v": "op_vsd",
        "vplate_v": "op_vplate", "pb0_v": "op_pb0", "pb1_v": "op_pb1", "pb2_v": "op_pb2", "pb3_v": "op_pb3",
        "iref_a": "op_iref"}


# ---------------------------------------------------------------- noise densities

def read_noise(path):
    """Frequencies and output noise density in V/rtHz of one noise run's wrdata file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise spicerun.SimulationError(f"{path}: cannot read ({error.strerror})") from None
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or [word.lower() for word in lines[0]] != ["frequency", "onoise_spectrum"]:
        raise spicerun.SimulationError(f"{path}: header is not 'frequency onoise_spectrum'")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            if len(fields) != 2:
                raise ValueError
            rows.append([float(field) for field in fields])
        except ValueError:
            raise spicerun.SimulationError(f"{path}: line {number} is not two numbers") from None
    rows = np.array(rows).reshape(-1, 2)
    if len(rows) < 2:
        raise spicerun.SimulationError(f"{path}: {len(rows)} rows")
    if not np.all(np.isfinite(rows)) or np.any(rows <= 0):
        raise spicerun.SimulationError(f"{path}: a frequency or density is not a positive number")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise spicerun.SimulationError(f"{path}: frequencies do not increase")
    return rows[:, 0], rows[:, 1]


def density_at(freqs, densities, offset):
    """Noise density at offset, interpolated on log scales."""
    if not freqs[0] <= offset <= freqs[-1]:
        raise spicerun.SimulationError(f"{offset:g} Hz outside the noise run's {freqs[0]:g} to {freqs[-1]:g} Hz")
    return math.exp(np.interp(math.log(offset), np.log(freqs), np.log(densities)))


# ---------------------------------------------------------------- frequency windows

def schedule(lines=LINES, first=FIRST_S, window=WINDOW_S, rise=RISE_S):
    """Step time of each line, the start of every frequency window (the reference first) and the stop."""
    steps, starts = {}, [first]
    time = first + window
    for name, _, wait in lines:
        steps[name] = time
        starts.append(time + rise + wait)
        time = starts[-1] + window
    return steps, starts, time


def window_frequency(edges, start, stop, cycles=WINDOW_CYCLES):
    """Frequency over exactly cycles whole cycles from the first edge after start, over each half, and the span."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < cycles + 1:
        raise spicerun.SimulationError(f"{max(len(inside) - 1, 0)} whole cycles from {start:.4g} to {stop:.4g} s, "
                                       f"{cycles} needed")
    half = cycles // 2
    first, middle, last = inside[0], inside[half], inside[cycles]
    return cycles / (last - first), half / (middle - first), (cycles - half) / (last - middle), (first, last)


def span_mean(time, values, span):
    """Mean of values over the span by the trapezoidal rule."""
    begin, stop = span
    inside = (time >= begin) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise spicerun.SimulationError(f"fewer than two samples from {begin:.4g} to {stop:.4g} s")
    time, values = time[inside], values[inside]
    return np.sum(np.diff(time) * (values[1:] + values[:-1]) / 2) / (time[-1] - time[0])


def sensitivities(freqs, lines=LINES):
    """Hz/V of each line from consecutive windows, freqs[0] being the reference window's frequency."""
    if len(freqs) != len(lines) + 1:
        raise spicerun.SimulationError(f"{len(freqs)} windows for {len(lines)} lines")
    return {name: (freqs[index + 1] - freqs[index]) / step for index, (name, step, _) in enumerate(lines)}


def check_settled(name, change, halves):
    """Fails when the two halves of a window differ by more than a share of the step's change."""
    drift = halves[1] - halves[0]
    if abs(drift) > max(SETTLED_SHARE * abs(change), SETTLED_HZ):
        raise spicerun.SimulationError(f"{name}: frequency still moving by {drift / 1e3:+.1f} kHz within its window "
                                       f"after a {change / 1e3:+.1f} kHz step")


# ---------------------------------------------------------------- figures

def line_figure(densities, sensitivity):
    """Frequency noise in Hz/rtHz of one line, the largest over the offsets of density times sensitivity."""
    values = [abs(density) * abs(sensitivity) for density in densities]
    if not values or not all(math.isfinite(value) for value in values):
        raise spicerun.SimulationError(f"no figure from densities {densities} and sensitivity {sensitivity}")
    return max(values)


def worst_line(figures):
    """Name and value of the largest figure."""
    if not figures or not all(math.isfinite(value) for value in figures.values()):
        raise spicerun.SimulationError(f"line figures incomplete: {figures}")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


# ---------------------------------------------------------------- runs

def lines_run(code, lock_v, core_a):
    """Densities, sensitivities and figures of every line in one band at lock_v, and the CPU seconds.

    core_a is the oscillator's current from vreg at lock, which the noise
    deck puts on vreg as a current load.
    """
    bits = {f"bit{bit}": code >> bit & 1 for bit in range(4)}
    figs, folder, cpu = spicerun.plain("vco_lines_noise", "lines_noise",
                                       {"core_a": f"{core_a:.5g}", "lock_v": f"{lock_v:.4f}", **bits})
    densities = {}
    for name, _, _ in LINES:
        freqs, values = read_noise(folder / f"noise_{name}.txt")
        densities[name] = [density_at(freqs, values, offset) for offset in OFFSETS_HZ]
    try:
        pins = {param: figs[key] for param, key in PINS.items()}
        diode = 1 / (figs["op_gm_diode"] + figs["op_gds_diode"])
    except KeyError as missing:
        raise spicerun.SimulationError(f"noise deck printed no {missing}") from None

    steps, starts, stop = schedule()
    values = {"lock_v": f"{lock_v:.4f}", **bits, "stop": f"{stop * 1e9:.1f}n", "rise": f"{RISE_S * 1e9:g}n",
              **{param: f"{value:.6g}" for param, value in pins.items()}}
    for name, step, _ in LINES:
        values[f"at_{name}"] = f"{steps[name] * 1e9:.1f}n"
        values[f"step_{name}"] = f"{step * 1e3:g}m"
    figs, folder, seconds = spicerun.plain("vco_lines_push", "lines_push", values)
    cpu += seconds
    waves = measure.read_wrdata(folder / "push.txt", ["diff", "icore"], min_rows=1000)
    time = waves["time"]
    edges = measure.crossings(time, waves["diff"], 0.0)

    freqs, halves, currents = [], [], []
    ends = [steps[name] for name, _, _ in LINES] + [stop]
    for start, end in zip(starts, ends):
        freq, first, second, span = window_frequency(edges, start, end)
        freqs.append(freq)
        halves.append((first, second))
        currents.append(span_mean(time, waves["icore"], span))
    check_settled("reference", freqs[1] - freqs[0], halves[0])
    for index, (name, _, _) in enumerate(LINES, start=1):
        check_settled(name, freqs[index] - freqs[index - 1], halves[index])
    gains = sensitivities(freqs)
    (folder / "push.txt").unlink()

    return {
        "densities": densities,
        "gains": gains,
        "figures": {name: line_figure(densities[name], gains[name]) for name in densities},
        "freq": freqs[0],
        "core": currents[:3],
        "diode": diode,
        "cpu": cpu,
    }


def report(result):
    """Print every line and emit the figures; the CPU seconds of the runs."""
    densities, gains, figures = result["densities"], result["gains"], result["figures"]
    print(f"# lines: reference window at {result['freq'] / 1e9:.6f} GHz")
    for name, _, _ in LINES:
        print(f"# line {name:8s} {densities[name][0] * 1e9:9.3f} and {densities[name][1] * 1e9:9.3f} nV/rtHz "
              f"at 1 and 4 MHz, {gains[name] / 1e6:+9.3f} MHz/V, {figures[name]:8.3f} Hz/rtHz ({NODES[name]})")

    # The core's current follows vreg because the tail sits at the edge of
    # triode, and the tail line's step gives the frequency per unit of it.
    steps = {name: step for name, step, _ in LINES}
    base, after_vreg, after_tail = result["core"]
    per_amp = gains["tail"] * steps["tail"] / (after_tail - after_vreg)
    conductance = (after_vreg - base) / steps["vreg"]
    print(f"# vreg pushing {gains['vreg'] / 1e6:+.1f} MHz/V, of which {conductance * per_amp / 1e6:+.1f} MHz/V "
          f"through the core current ({conductance * 1e3:+.2f} mA/V)")

    name, worst = worst_line({key: figures[key] for key in TANK_BIAS})
    print(f"# tank bias worst: {name} ({NODES[name]})")
    spicerun.emit("fm_noise_vreg_hz", figures["vreg"])
    spicerun.emit("fm_noise_tail_hz", figures["tail"])
    spicerun.emit("fm_noise_tank_bias_hz", worst)
    spicerun.emit("vreg_noise_1mhz_nv", densities["vreg"][0] * 1e9)
    spicerun.emit("pushing_vreg_mhz_per_v", abs(gains["vreg"]) / 1e6)
    # Below the filter's corner, or with it bypassed, tg follows iref through
    # the diode's small-signal resistance.
    spicerun.emit("pushing_iref_mhz_per_ua", abs(gains["tail"]) * result["diode"] * 1e-12)
    spicerun.emit("lines_cpu_s", result["cpu"])
    return result["cpu"]
