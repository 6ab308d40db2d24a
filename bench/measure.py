# ============================================================================
# measure.py        closed-loop figures from ngspice wrdata files
# ============================================================================

import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np

F_TARGET = 4.0e9
CYCLES   = 20
BAND_PS  = 10.0
DRIFT_PS = 2.0

COLUMNS = {
    "ref":            "v(ref)",
    "fb":             "v(fb)",
    "clk_p":          "v(clk_p)",
    "clk_n":          "v(clk_n)",
    "supply_current": "i(vdd)",
    "supply":         "v(vdd)",
}


class WaveformError(ValueError):
    pass


# ---------------------------------------------------------------- reader

def vector_name(name):
    """Lower case without blanks, with 'src#branch' spelled as 'i(src)'."""
    name = "".join(name.split()).lower()
    if name.endswith("#branch"):
        return f"i({name[:-len('#branch')]})"
    return name


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, names=None, min_rows=2):
    """Time and named vectors of one wrdata file, written with wr_vecnames.

    Both layouts are read: one time column (wr_singlescale) or a time column
    ahead of every vector. Any defect raises WaveformError.
    """
    path = Path(path)
    try:
        with path.open() as handle:
            header = handle.readline().split()
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                rows = np.loadtxt(handle, dtype=float, ndmin=2)
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from error
    except ValueError as error:
        raise WaveformError(f"{path}: bad data row after the header ({error})") from error

    # header layout
    if not header or any(is_number(word) for word in header):
        raise WaveformError(f"{path}: first line is not a vector-name header (set wr_vecnames)")
    header = [vector_name(word) for word in header]
    if header[0] != "time" or len(header) < 2:
        raise WaveformError(f"{path}: header must start with time and name a vector")
    paired = len(header) % 2 == 0 and all(word == "time" for word in header[0::2])
    if header.count("time") > 1 and not paired:
        raise WaveformError(f"{path}: header mixes time columns and vectors")

    # rows
    if rows.shape[0] < min_rows:
        raise WaveformError(f"{path}: {rows.shape[0]} rows, at least {min_rows} needed")
    if rows.shape[1] != len(header):
        raise WaveformError(f"{path}: rows have {rows.shape[1]} fields, header names {len(header)}")
    if not np.all(np.isfinite(rows)):
        row, column = np.argwhere(~np.isfinite(rows))[0]
        raise WaveformError(f"{path}: non-finite value in data row {row + 1}, column {header[column]}")

    # time columns
    time = rows[:, 0]
    if paired:
        stray = [index for index in range(2, len(header), 2) if not np.array_equal(rows[:, index], time)]
        if stray:
            raise WaveformError(f"{path}: time column {stray[0] + 1} differs from the first")
        vectors = {header[index]: rows[:, index] for index in range(1, len(header), 2)}
    else:
        vectors = {header[index]: rows[:, index] for index in range(1, len(header))}
    step = np.diff(time)
    if np.any(step <= 0):
        row = int(np.argmax(step <= 0)) + 2
        raise WaveformError(f"{path}: time does not increase at data row {row}")

    # requested vectors
    if names is None:
        return {"time": time, **vectors}
    missing = [name for name in names if vector_name(name) not in vectors]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} (file has {', '.join(vectors)})")
    return {"time": time, **{name: vectors[vector_name(name)] for name in names}}


# ---------------------------------------------------------------- edges

def crossings(time, signal, level, rising=True):
    """Times where the signal passes the level in one direction, interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    before, after = signal[index], signal[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def phase_errors(ref_edges, fb_edges, start=None, stop=None):
    """Reference edge times and fb minus ref for the nearest feedback edge.

    A reference edge with a feedback edge on one side only is kept when the
    record (start, stop) is long enough to rule out a nearer edge on the other
    side. Without start and stop, both sides must hold an edge.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if len(fb_edges) == 0:
        return ref_edges[:0], ref_edges[:0]
    following = np.searchsorted(fb_edges, ref_edges)
    has_late = following < len(fb_edges)
    has_early = following > 0
    late = np.where(has_late, fb_edges[np.minimum(following, len(fb_edges) - 1)] - ref_edges, np.inf)
    early = np.where(has_early, ref_edges - fb_edges[np.maximum(following - 1, 0)], np.inf)

    # one-sided edges near the ends of the record
    usable = has_late & has_early
    if stop is not None:
        usable |= has_early & ~has_late & (ref_edges + early <= stop)
    if start is not None:
        usable |= has_late & ~has_early & (ref_edges - late >= start)

    errors = np.where(late <= early, late, -early)
    return ref_edges[usable], errors[usable]


def window_mean(time, values, start, stop):
    """Time-weighted mean between two instants, with linear interpolation."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


# ---------------------------------------------------------------- settling

@dataclass(frozen=True)
class Settling:
    settled:        bool
    spread_ps:      float
    drift_ps:       float
    settle_time_ns: float | None
    band_ps:        float
    drift_limit_ps: float


def settling(edge_times, errors, cycles=CYCLES, band_ps=BAND_PS, drift_ps=DRIFT_PS):
    """Whether the last cycles of phase error lie within a band and hold still.

    The drift is the change of a straight-line fit across the window. The
    settle time is the first edge after which every error stays within the
    band centred on the window, or None if the window itself is wider.
    """
    times_ns = np.asarray(edge_times, dtype=float) * 1e9
    errors_ps = np.asarray(errors, dtype=float) * 1e12
    if cycles < 2 or len(errors_ps) < cycles:
        raise WaveformError(f"settling needs {max(cycles, 2)} phase errors, got {len(errors_ps)}")
    window_t, window_e = times_ns[-cycles:], errors_ps[-cycles:]

    spread = float(np.ptp(window_e))
    slope = np.polyfit(window_t - window_t.mean(), window_e, 1)[0]
    drift = float(slope * (window_t[-1] - window_t[0]))

    centre = (window_e.max() + window_e.min()) / 2
    outside = np.flatnonzero(np.abs(errors_ps - centre) > band_ps / 2)
    if len(outside) == 0:
        settle_time = float(times_ns[0])
    elif outside[-1] >= len(errors_ps) - cycles:
        settle_time = None
    else:
        settle_time = float(times_ns[outside[-1] + 1])

    settled = spread <= band_ps and abs(drift) <= drift_ps
    return Settling(bool(settled), spread, drift, settle_time, band_ps, drift_ps)


# ---------------------------------------------------------------- transistor check

def divide_counts(fb_edges, out_edges):
    """Output edges counted in each feedback period, first to last fb edge."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    out_edges = np.asarray(out_edges, dtype=float)
    if len(fb_edges) < 2:
        raise WaveformError(f"{len(fb_edges)} feedback edges, at least 2 needed for a count")
    return [int(np.count_nonzero((out_edges > start) & (out_edges <= stop)))
            for start, stop in zip(fb_edges, fb_edges[1:])]


def correction_signs(edge_times, errors, time, current, before=0.5e-9, after=7.5e-9, least=20e-12):
    """For each phase error above least, whether the pump's net charge had its sign.

    The charge is the pump's output current integrated from before the
    reference edge to after it. A positive error (fb late) must add charge,
    since the tuning gain is positive. Edges too close to either end of the
    record are left out.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    signs = []
    for edge, error in zip(edge_times, errors):
        if abs(error) < least or edge - before < time[0] or edge + after > time[-1]:
            continue
        charge = window_mean(time, current, edge - before, edge + after) * (before + after)
        signs.append(bool(np.sign(charge) == np.sign(error)))
    if not signs:
        raise WaveformError("no phase error large enough to judge the sign of the correction")
    return signs


# ---------------------------------------------------------------- loop figures

@dataclass(frozen=True)
class LoopFigures:
    freq_error_pct:  float
    f_out_ghz:       float
    wander_ps:       float
    static_phase_ps: float
    phase_mean_ps:   float
    power_mw:        float
    window_start_ns: float
    window_stop_ns:  float
    settling:        Settling
    phase_time_ns:   np.ndarray
    phase_error_ps:  np.ndarray

    def scalars(self):
        """Figures for spicerun.emit; settle_time_ns is left out when unsettled."""
        figures = {
            "freq_error_pct":  self.freq_error_pct,
            "f_out_ghz":       self.f_out_ghz,
            "wander_ps":       self.wander_ps,
            "static_phase_ps": self.static_phase_ps,
            "phase_mean_ps":   self.phase_mean_ps,
            "power_mw":        self.power_mw,
            "settled":         int(self.settling.settled),
            "drift_ps":        self.settling.drift_ps,
        }
        if self.settling.settle_time_ns is not None:
            figures["settle_time_ns"] = self.settling.settle_time_ns
        return figures


def loop_figures(time, ref, fb, clk_p, clk_n, supply_current, supply,
                 f_target=F_TARGET, cycles=CYCLES, logic_threshold=None,
                 output_threshold=0.0, band_ps=BAND_PS, drift_ps=DRIFT_PS):
    """Closed-loop figures over the last cycles of the reference.

    The supply current is ngspice's i(vdd), which is negative while the
    source delivers power. The logic threshold defaults to half the median
    supply voltage.
    """
    signals = [np.asarray(vector, dtype=float) for vector in (time, ref, fb, clk_p, clk_n, supply_current, supply)]
    if len({len(vector) for vector in signals}) != 1:
        raise WaveformError("time and signal vectors differ in length")
    time, ref, fb, clk_p, clk_n, supply_current, supply = signals
    if logic_threshold is None:
        logic_threshold = 0.5 * float(np.median(supply))

    # reference to feedback phase
    ref_edges = crossings(time, ref, logic_threshold)
    fb_edges = crossings(time, fb, logic_threshold)
    edge_times, errors, start, stop = lock_window(ref_edges, fb_edges, time[0], time[-1], cycles)

    # output frequency
    out_edges = crossings(time, clk_p - clk_n, output_threshold)
    out_edges = out_edges[(out_edges >= start) & (out_edges <= stop)]
    if len(out_edges) < 2:
        raise WaveformError(f"{len(out_edges)} output edges in the window, at least 2 needed")
    f_out = (len(out_edges) - 1) / (out_edges[-1] - out_edges[0])

    # supply power
    power = window_mean(time, supply * -supply_current, start, stop)

    return window_figures(edge_times, errors, f_out, power, f_target, cycles, band_ps, drift_ps)


def lock_window(ref_edges, fb_edges, first, last, cycles=CYCLES):
    """Phase errors at the reference edges, and the window of the last cycles, checked."""
    edge_times, errors = phase_errors(ref_edges, fb_edges, first, last)
    if len(edge_times) < cycles + 1:
        raise WaveformError(f"{len(edge_times)} reference edges with a feedback edge, "
                            f"{cycles + 1} needed")
    start, stop = edge_times[-cycles - 1], edge_times[-1]
    if np.count_nonzero(ref_edges > stop) > 1:
        raise WaveformError(f"feedback edges stop near {fb_edges[-1] * 1e9:.1f} ns "
                            f"while the reference runs on")
    return edge_times, errors, start, stop


def window_figures(edge_times, errors, f_out, power, f_target=F_TARGET, cycles=CYCLES,
                   band_ps=BAND_PS, drift_ps=DRIFT_PS):
    """LoopFigures from the phase errors, the output frequency and the power over the last cycles."""
    window = errors[-cycles:]
    return LoopFigures(
        freq_error_pct=float(abs(f_out / f_target - 1) * 100),
        f_out_ghz=float(f_out * 1e-9),
        wander_ps=float(np.ptp(window) * 1e12),
        static_phase_ps=float(abs(window.mean()) * 1e12),
        phase_mean_ps=float(window.mean() * 1e12),
        power_mw=power * 1e3,
        window_start_ns=float(edge_times[-cycles - 1] * 1e9),
        window_stop_ns=float(edge_times[-1] * 1e9),
        settling=settling(edge_times, errors, cycles, band_ps, drift_ps),
        phase_time_ns=edge_times * 1e9,
        phase_error_ps=errors * 1e12,
    )


def measure_file(path, columns=COLUMNS, **options):
    """loop_figures on a wrdata file, with columns named as in COLUMNS."""
    columns = {**COLUMNS, **columns}
    names = [columns[key] for key in COLUMNS]
    data = read_wrdata(path, names, min_rows=3)
    return loop_figures(data["time"], *(data[name] for name in names), **options)


# ---------------------------------------------------------------- zero search

def nearest_pair(points):
    """The narrowest pair of points of opposite sign, else the two smallest in size."""
    pairs = [(low, high) for low in points for high in points if low[1] < 0 < high[1]]
    if pairs:
        return min(pairs, key=lambda pair: abs(pair[1][0] - pair[0][0]))
    if len(points) < 2:
        raise ValueError("two points are needed")
    return tuple(sorted(points, key=lambda point: abs(point[1]))[:2])
