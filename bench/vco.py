#!/usr/bin/env python3
# ============================================================================
# vco.py        oscillator bands, tuning gain and operating point
# ============================================================================

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun
import stress
import vco_lines
import vco_settle

# ---------------------------------------------------------------- settings

BANDS = range(16)
TAP_V = 0.40 + 4 / 7          # tap 4 of the tap string, pll_ctrl's search tap
STEPS_V = [0.35, 0.40, 0.60, 0.70, 0.80, 0.90, TAP_V, 1.10, 1.20, 1.30, 1.40, 1.45]
PLATEAU_NS = (8, 12)
RAMP = [(12.1, 0.2), (15, 0.2), (43, 1.6)]
RAMP_SLOPE = 0.05e9
TARGET_GHZ = 4.0
REFERENCE_C = 27
CTRL_WINDOW = (500e-9, 200)
VREG_DRIFT_V = 0.1e-3
SETTLED_WINDOW = 50e-9
START_FRACTION = 0.9
MAX_RUNS = 2


def band_bits(code):
    return {f"bit{bit}": code >> bit & 1 for bit in range(4)}


# ---------------------------------------------------------------- band search

def next_bands(taps, count=MAX_RUNS):
    """Bands to sweep next while looking for the two either side of the target at the search tap.

    taps maps each swept band to its frequency at TAP_V. The first round
    sweeps both end bands, and each later round the bands nearest the
    interpolated crossing, until the two bands around it have been swept.
    The search assumes that the frequency falls with the band code, so the
    caller compares its choice with the preset taken from every band.
    """
    if any(not 3.0 < freq < 5.0 for freq in taps.values()):
        raise spicerun.SimulationError(f"search-tap frequencies {taps} out of range")
    if not taps:
        return [BANDS[0], BANDS[-1]][:count]
    above = [code for code in taps if taps[code] >= TARGET_GHZ]
    below = [code for code in taps if taps[code] < TARGET_GHZ]
    if not above or not below:
        return []
    low, high = max(above), min(below)
    if high <= low + 1:
        return []
    crossing = low + (taps[low] - TARGET_GHZ) / (taps[low] - taps[high]) * (high - low)
    return sorted(range(low + 1, high), key=lambda code: abs(code - crossing))[:count]


def nearest_band(taps):
    """Band whose search-tap frequency lies nearest the target, the lower code on a tie."""
    if not taps:
        raise spicerun.SimulationError("no band swept")
    return min(sorted(taps), key=lambda code: abs(taps[code] - TARGET_GHZ))


# ---------------------------------------------------------------- waveforms

def read(path, columns):
    """Rows of time and the named columns from a wrdata file; a short or garbled file fails."""
    rows = []
    for number, line in enumerate(Path(path).read_text().split("\n")):
        fields = line.split()
        if not fields:
            continue
        if len(fields) < 2 * columns:
            raise spicerun.SimulationError(f"{path}: line {number + 1} has {len(fields)} fields")
        try:
            rows.append([float(fields[0])] + [float(fields[2 * k + 1]) for k in range(columns)])
        except ValueError:
            raise spicerun.SimulationError(f"{path}: line {number + 1} is not numeric") from None
    if len(rows) < 3:
        raise spicerun.SimulationError(f"{path}: {len(rows)} rows")
    return rows


def crossings(rows, start, stop):
    """Rising zero crossings of column 1 minus column 2 between start and stop."""
    times = []
    for before, after in zip(rows, rows[1:]):
        if before[0] < start or after[0] > stop:
            continue
        low, high = before[1] - before[2], after[1] - after[2]
        if low < 0 <= high:
            times.append(before[0] + (after[0] - before[0]) * -low / (high - low))
    return times


def value_at(rows, column, time):
    for before, after in zip(rows, rows[1:]):
        if before[0] <= time <= after[0]:
            if after[0] == before[0]:
                return before[column]
            share = (time - before[0]) / (after[0] - before[0])
            return before[column] + share * (after[column] - before[column])
    raise spicerun.SimulationError(f"time {time} outside the waveform")


def cycle_mean(rows, column, start, cycles):
    """Mean of a column over exactly cycles whole oscillation cycles from the first rising crossing after start."""
    times = crossings(rows, start, rows[-1][0])
    if len(times) < cycles + 1:
        raise spicerun.SimulationError(f"{len(times) - 1} whole cycles after {start}, {cycles} needed")
    begin, stop = times[0], times[cycles]
    points = [(begin, value_at(rows, column, begin))]
    points += [(row[0], row[column]) for row in rows if begin < row[0] < stop]
    points.append((stop, value_at(rows, column, stop)))
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))
    return area / (stop - begin)


def settled_cycle_mean(rows, column, start, cycles, guard, drift=VREG_DRIFT_V):
    """cycle_mean of column, failing when the guard column's means over the two halves of the cycles differ by more than drift."""
    half = cycles // 2
    times = crossings(rows, start, rows[-1][0])
    if len(times) < cycles + 1:
        raise spicerun.SimulationError(f"{len(times) - 1} whole cycles after {start}, {cycles} needed")
    first = cycle_mean(rows, guard, start, half)
    second = cycle_mean(rows, guard, (times[half - 1] + times[half]) / 2, cycles - half)
    if abs(second - first) > drift:
        raise spicerun.SimulationError(f"guard column moved {abs(second - first):.3g} between the halves of the window")
    return cycle_mean(rows, column, start, cycles)


def half_cycle_peaks(rows):
    """Time and largest magnitude of column 1 minus column 2 in each half cycle."""
    peaks, best, sign = [], None, 0
    for row in rows:
        value = row[1] - row[2]
        now = 1 if value > 0 else -1 if value < 0 else sign
        if now != sign and best is not None:
            peaks.append(best)
            best = None
        sign = now
        if best is None or abs(value) > best[1]:
            best = (row[0], abs(value))
    if best is not None:
        peaks.append(best)
    return peaks


def startup_time(rows, enable, fraction=START_FRACTION, window=SETTLED_WINDOW):
    """Time from enable until the differential amplitude first reaches fraction of its final value.

    The final value is the mean half-cycle peak over the last window, which
    must agree with the window before it within 2 %, or the run has not
    settled and the figure fails.
    """
    end = rows[-1][0]
    peaks = half_cycle_peaks(rows)
    last = [size for time, size in peaks if time > end - window]
    before = [size for time, size in peaks if end - 2 * window < time <= end - window]
    if not last or not before:
        raise spicerun.SimulationError("no oscillation in the last windows")
    final = sum(last) / len(last)
    if abs(final - sum(before) / len(before)) > 0.02 * final:
        raise spicerun.SimulationError(f"amplitude still moving at the end ({final:.4f} V)")
    reached = next((time for time, size in peaks if time > enable and size >= fraction * final), None)
    if reached is None:
        raise spicerun.SimulationError("amplitude never reached its final value")
    return reached - enable, final


def rising_edge(rows, column, level):
    """First time a column rises through level."""
    for before, after in zip(rows, rows[1:]):
        if before[column] < level <= after[column]:
            return before[0] + (after[0] - before[0]) * (level - before[column]) / (after[column] - before[column])
    raise spicerun.SimulationError(f"column {column} never rises through {level}")


def largest_change(values):
    """Largest difference between any two values."""
    values = list(values)
    if len(values) < 2:
        raise spicerun.SimulationError("fewer than two values")
    return max(values) - min(values)


def ramp_capacitance(rows, centre):
    """Mean current into ctrl while the ramp crosses centre +- 50 mV, over its slope."""
    begin = RAMP[1][0] * 1e-9 + (centre - 0.05 - RAMP[1][1]) / RAMP_SLOPE
    stop = begin + 0.1 / RAMP_SLOPE
    span = [row for row in rows if begin <= row[0] <= stop]
    charge = sum((b[0] - a[0]) * (a[4] + b[4]) / 2 for a, b in zip(span, span[1:]))
    return -charge / (span[-1][0] - span[0][0]) / RAMP_SLOPE


# ---------------------------------------------------------------- runs

def plateau_cycles(rows):
    """Crossing times and the rows of whole cycles on the point run's plateau."""
    start, stop = (edge * 1e-9 for edge in PLATEAU_NS)
    settled = [row for row in rows if start <= row[0] <= stop]
    times = crossings(settled, start, stop)
    if len(times) < 2:
        raise spicerun.SimulationError(f"{len(times)} crossings on the plateau, the oscillator did not run")
    return times, [row for row in settled if times[0] <= row[0] <= times[-1]]


def standin_supply(extra=(), suffix=""):
    """Stand-in source values at the operating point of the bias and regulator blocks."""
    name = "supply" + suffix
    figs, folder, seconds = spicerun.plain("vco_supply", name, extra=extra)
    return {"vreg_v": f"{figs['vreg_dc']:.5f}", "iref_a": f"{figs['iref_vco']:.5g}"}, seconds


def band_curve(code, supply, extra=(), suffix=""):
    """Frequency in GHz against vctrl of one band, on the stand-in sources."""
    figs, folder, seconds = spicerun.plain("vco_band", f"band{code:02d}{suffix}", {**supply, **band_bits(code)},
                                           extra=extra)
    return swept_points(figs), seconds


def swept_points(figs):
    """(vctrl, GHz) of one band sweep, checked against STEPS_V."""
    try:
        swept = [figs[f"volts{index}"] for index in range(len(STEPS_V))]
        points = [figs[f"point{index}"] for index in range(len(STEPS_V))]
    except KeyError as missing:
        raise spicerun.SimulationError(f"band sweep printed no {missing}") from None
    if any(abs(a - b) > 1e-4 for a, b in zip(swept, STEPS_V)):
        raise spicerun.SimulationError(f"vco_band sweeps {swept}, not STEPS_V")
    return [(volts, point / 1e9) for volts, point in zip(STEPS_V, points)]


def control_capacitance(code, lock_v):
    """Capacitance at vctrl in F at both ends of the range, oscillator running, with the point run's rows."""
    figs, folder, seconds = spicerun.plain("vco_point", "point", {"lock_v": f"{lock_v:.4f}", **band_bits(code)})
    rows = read(folder / "point.txt", 5)
    return rows, {volts: ramp_capacitance(rows, volts) for volts in (STEPS_V[0], STEPS_V[-1])}, seconds


def lock_voltage(curve):
    """vctrl at which the curve crosses the target frequency."""
    return next(v0 + (TARGET_GHZ - f0) * (v1 - v0) / (f1 - f0)
                for (v0, f0), (v1, f1) in zip(curve, curve[1:]) if f0 <= TARGET_GHZ <= f1)


def interpolate(curve, volts):
    for (v0, f0), (v1, f1) in zip(curve, curve[1:]):
        if v0 <= volts <= v1:
            return f0 + (f1 - f0) * (volts - v0) / (v1 - v0)
    raise ValueError(volts)


def gain(curve, volts):
    """Tuning gain in MHz/V from the two grid points around volts."""
    for (v0, f0), (v1, f1) in zip(curve, curve[1:]):
        if v0 <= volts <= v1:
            return (f1 - f0) / (v1 - v0) * 1e3
    raise ValueError(volts)


def drift_curve(code):
    """Frequency in GHz at the search tap against temperature, regulated, in one band."""
    figs, folder, seconds = spicerun.plain("vco_drift", f"drift{code:02d}", {"vctrl_v": f"{TAP_V:.6f}", **band_bits(code)})
    points = sorted(key for key in figs if key.startswith("celsius"))
    curve = [(figs[key], figs["freq" + key[len("celsius"):]] / 1e9) for key in points]
    span = [celsius for celsius, _ in curve]
    if len(curve) < 5 or min(span) > -40 or max(span) < 105 or not any(abs(c - REFERENCE_C) < 0.5 for c in span):
        raise spicerun.SimulationError(f"drift run gave {curve}")
    return curve, seconds


def at_reference(curve):
    return next(freq for celsius, freq in curve if abs(celsius - REFERENCE_C) < 0.5)


def enable_run(code, lock_v):
    figs, folder, seconds = spicerun.plain("vco_enable", "enable", {"lock_v": f"{lock_v:.4f}", **band_bits(code)},
                                           stdcells=True)
    return read(folder / "enable.txt", 4), seconds


def reaches(curve):
    return curve[0][1] <= TARGET_GHZ <= curve[-1][1]


# ---------------------------------------------------------------- device stress
# The swing is largest where the tank capacitance is smallest, but the open
# switches differ between bands, so both ends of the band set, a band with
# only bit 3 open, and both ends of the control range are run.

STRESS_BANDS = (0, 7, 15)
STRESS_CTRL_V = (STEPS_V[0], STEPS_V[-1])
STRESS_CELLS = (("xvco", "vco", False), ("xvar.xdrawn", "varactor", False), ("xbank", "capbank", False),
                ("xcml1", "div2_cml", True), ("xout", "outbuf", True))


def stress_run(code, volts):
    """Band, control voltage, peak differential swing and the worst device voltages of one run."""
    name = f"stress{code:02d}_{round(volts * 100):03d}"
    figs, folder, seconds = spicerun.plain("vco_stress", name, {"vctrl_v": f"{volts:.4f}", **band_bits(code)})
    waves = stress.read_raw(folder / "stress.raw")
    netlist = spicerun.corner()["netlist"].read_text()
    devices = stress.tank_devices((folder / f"{name}.spice").read_text(), netlist, STRESS_CELLS)
    voltage, forward = stress.worst(waves, devices)
    swing = max(abs(p - n) for p, n in zip(waves["outp"], waves["outn"]))
    (folder / "stress.raw").unlink()
    return code, volts, swing, voltage, forward, seconds


def device_stress(pool):
    return [pool.submit(stress_run, code, volts) for code in STRESS_BANDS for volts in STRESS_CTRL_V]


def report_stress(runs):
    """Print every stress run and emit the worst figures; the CPU seconds of the runs."""
    results = [run.result() for run in runs]
    for code, volts, swing, voltage, forward, _ in results:
        print(f"# stress band {code:2d} ctrl {volts:.2f} V: swing {swing:.3f} V, "
              f"{voltage[0]:.3f} V on {voltage[1]} {voltage[2]}, forward {forward[0]:.3f} V on {forward[1]} {forward[2]}")
    widest = max(results, key=lambda result: result[2])
    worst = max(results, key=lambda result: result[3][0])
    leaky = max(results, key=lambda result: result[4][0])
    print(f"# largest swing {widest[2]:.3f} V in band {widest[0]} at ctrl {widest[1]:.2f} V")
    print(f"# device stress {worst[3][0]:.3f} V on {worst[3][1]} {worst[3][2]}, band {worst[0]} at ctrl {worst[1]:.2f} V")
    print(f"# junction forward bias {leaky[4][0]:.3f} V on {leaky[4][1]} {leaky[4][2]}, band {leaky[0]} at ctrl {leaky[1]:.2f} V")
    spicerun.emit("device_stress_v", worst[3][0])
    spicerun.emit("junction_forward_v", leaky[4][0])
    return sum(result[5] for result in results)


def main():
    pool = ThreadPoolExecutor(max_workers=MAX_RUNS)

    # ---------------------------------------------------------------- bands
    # The bands either side of the target are swept first, so that the
    # start-up run, the longest, can start beside the remaining sweeps.

    supply, cpu = standin_supply()

    def sweep(codes):
        nonlocal cpu
        for code, (curve, seconds) in zip(codes, pool.map(lambda code: band_curve(code, supply), codes)):
            curves[code] = curve
            cpu += seconds

    curves = {}
    while codes := next_bands({code: interpolate(curve, TAP_V) for code, curve in curves.items()}):
        sweep(codes)

    early = nearest_band({code: interpolate(curve, TAP_V) for code, curve in curves.items()})
    startup, enabled = None, None
    if reaches(curves[early]):
        enabled = early, lock_voltage(curves[early])
        startup = pool.submit(enable_run, *enabled)

    sweep([code for code in BANDS if code not in curves])

    for code in BANDS:
        print(f"# band {code:2d}: " + " ".join(f"{f:.4f}" for _, f in curves[code]))

    low = {code: curves[code][0][1] for code in BANDS}
    high = {code: curves[code][-1][1] for code in BANDS}
    tap = {code: interpolate(curves[code], TAP_V) for code in BANDS}
    gains = [gain(curves[code], (v0 + v1) / 2) for code in BANDS
             for (v0, _), (v1, _) in zip(curves[code], curves[code][1:])]

    overlap = min(min(high[code], high[code + 1]) - max(low[code], low[code + 1]) for code in range(15))
    steps = [abs(tap[code] - tap[code + 1]) for code in range(15)]

    spicerun.emit("f_low_ghz", min(low.values()))
    spicerun.emit("f_high_ghz", max(high.values()))
    spicerun.emit("overlap_mhz", overlap * 1e3)
    spicerun.emit("band_step_mhz", max(steps) * 1e3)
    spicerun.emit("band_step_min_mhz", min(steps) * 1e3)
    spicerun.emit("reach_up_mhz", min(high[code] - tap[code] for code in BANDS) * 1e3)
    spicerun.emit("reach_down_mhz", min(tap[code] - low[code] for code in BANDS) * 1e3)
    spicerun.emit("kvco_min_mhz_per_v", min(gains))
    spicerun.emit("kvco_max_mhz_per_v", max(gains))

    # ---------------------------------------------------------------- preset band

    preset = min(BANDS, key=lambda code: abs(tap[code] - TARGET_GHZ))
    curve = curves[preset]
    if not low[preset] <= TARGET_GHZ <= high[preset]:
        raise spicerun.SimulationError(f"band {preset} does not reach {TARGET_GHZ} GHz")
    lock_v = lock_voltage(curve)

    # The search found another band only where the frequency does not fall
    # with the band code, and the start-up run is then repeated.
    repeated = None
    if enabled != (preset, lock_v):
        if startup:
            repeated = startup
            print(f"# start-up run repeated in band {preset}, the search chose band {early}")
        startup = pool.submit(enable_run, preset, lock_v)

    kvco_lock = gain(curve, lock_v)
    spicerun.emit("preset_band", preset)
    spicerun.emit("kvco_lock_mhz_per_v", kvco_lock)
    spicerun.emit("kvco_low_mhz_per_v", gain(curve, STEPS_V[0]))
    spicerun.emit("kvco_high_mhz_per_v", gain(curve, STEPS_V[-1]))

    # ---------------------------------------------------------------- operating point and control capacitance

    point_run = pool.submit(control_capacitance, preset, lock_v)
    drift_run = pool.submit(drift_curve, preset)
    rows, capacitance, seconds = point_run.result()
    cpu += seconds
    times, whole = plateau_cycles(rows)

    spicerun.emit("tank_cm_v", sum((row[1] + row[2]) / 2 for row in whole) / len(whole))
    spicerun.emit("swing_v", max(abs(row[1] - row[2]) for row in whole))
    spicerun.emit("core_ma", sum(row[3] for row in whole) / len(whole) * 1e3)
    spicerun.emit("vreg_v", sum(row[5] for row in whole) / len(whole))

    # ---------------------------------------------------------------- lock check and ctrl current
    # The sweep points read about 10 MHz low against this plateau, because they
    # start from rest on the stand-in sources. The lock voltage is corrected once
    # with the local gain and then checked on the regulated supply.

    settled_ghz = (len(times) - 1) / (times[-1] - times[0]) / 1e9
    lock_v -= (settled_ghz - TARGET_GHZ) * 1e3 / kvco_lock
    locked = {"lock_v": f"{lock_v:.4f}", **band_bits(preset)}
    check_run = pool.submit(spicerun.plain, "vco_check", "check", locked)
    gain_run = pool.submit(spicerun.plain, "vco_gain", "gain", locked)
    settle_job = pool.submit(vco_settle.settle_run, preset, lock_v)
    lines_job = pool.submit(vco_lines.lines_run, preset, lock_v, sum(row[3] for row in whole) / len(whole))
    change_jobs = [pool.submit(vco_settle.band_change_run, TAP_V, *bands) for bands in vco_settle.CHANGE_RUNS]

    figs, folder, seconds = check_run.result()
    cpu += seconds
    spicerun.emit("vctrl_lock_v", lock_v)
    spicerun.emit("f_lock_ghz", figs["f_check"] / 1e9)
    spicerun.emit("cvctrl_low_ff", capacitance[STEPS_V[0]] * 1e15)
    spicerun.emit("cvctrl_high_ff", capacitance[STEPS_V[-1]] * 1e15)

    checked = read(folder / "check.txt", 4)
    spicerun.emit("ctrl_current_ua", abs(settled_cycle_mean(checked, 3, *CTRL_WINDOW, guard=4)) * 1e6)

    # ---------------------------------------------------------------- start-up gain
    # Loop gain at start-up is the pair conductance over the tank conductance,
    # both taken where the admittance is real.

    figs, folder, seconds = gain_run.result()
    cpu += seconds
    points = [(row[0], row[1], row[2]) for row in read(folder / "admittance.txt", 2)]
    resonance = next(a for a, b in zip(points, points[1:]) if a[2] * b[2] <= 0)
    pair = (figs["gm_n"] + figs["gm_p"]) / 2
    spicerun.emit("startup_gain", pair / (resonance[1] + pair))

    # ---------------------------------------------------------------- temperature drift
    # In the band that the search would choose at 27 C. The preset band comes
    # from the sweep at the corner's own temperature, so its 27 C point moves
    # it by whole band steps where needed.

    step_ghz = sum(steps) / len(steps)
    band = preset
    drift, seconds = drift_run.result()
    cpu += seconds
    move = round((at_reference(drift) - TARGET_GHZ) / step_ghz)
    if move and 0 <= preset + move <= 15:
        other, seconds = pool.submit(drift_curve, preset + move).result()
        cpu += seconds
        if abs(at_reference(other) - TARGET_GHZ) < abs(at_reference(drift) - TARGET_GHZ):
            band, drift = preset + move, other
    print("# drift: " + " ".join(f"{celsius:g} C {freq:.4f}" for celsius, freq in drift))
    spicerun.emit("drift_band", band)
    spicerun.emit("drift_mhz", largest_change(freq for _, freq in drift) * 1e3)

    stress_runs = device_stress(pool)

    # ---------------------------------------------------------------- start-up from the enables
    # A failed start-up, band change or settling run leaves the other figures
    # printed, and the bench fails at its end.

    rows, seconds = startup.result()
    cpu += seconds + (repeated.result()[1] if repeated else 0)
    cpu += report_stress(stress_runs)
    pool.shutdown()
    failed = []
    enable = rising_edge(rows, 3, spicerun.corner()["vdd"] / 2)
    kick = max(abs(row[1] - row[2]) for row in rows if row[0] < enable)
    spicerun.emit("kick_mv", kick * 1e3)
    try:
        delay, amplitude = startup_time(rows, enable)
        spicerun.emit("startup_swing_v", amplitude)
        # A tank that never starts ends at the kicks' size, which the
        # fraction would count as reached at once.
        if amplitude < 0.1:
            raise spicerun.SimulationError(f"run ends at {amplitude * 1e3:.3g} mV, the oscillator did not start")
        spicerun.emit("startup_ns", delay * 1e9)
    except spicerun.SimulationError as error:
        failed.append(f"start-up: {error}")

    # ---------------------------------------------------------------- band change
    # The band search's first move and back, at the search tap.

    runs = [job.result() for job in change_jobs]
    seconds = sum(run["cpu"] for run in runs)
    cpu += seconds
    spicerun.emit("band_change_cpu_s", seconds)
    try:
        times, forward = vco_settle.band_change(runs)
        for name, value in times.items():
            print(f"# band change {name}: {value * 1e9:.1f} ns")
        print(f"# band change forward bias {forward[0]:.3f} V on {forward[1]} {forward[2]}")
        spicerun.emit("band_settle_ns", vco_settle.worst(times)[1] * 1e9)
        spicerun.emit("band_change_forward_v", forward[0])
    except spicerun.SimulationError as error:
        failed.append(f"band change: {error}")

    # ---------------------------------------------------------------- settling after good and a ctrl step

    try:
        times, before, after, seconds = settle_job.result()
        cpu += seconds
        spicerun.emit("settle_good_ns", times["good"] * 1e9)
        spicerun.emit("settle_step_ns", times["step"] * 1e9)
        spicerun.emit("settle_ns", vco_settle.worst(times)[1] * 1e9)
        spicerun.emit("settle_step_mhz", (after - before) / 1e6)
        spicerun.emit("settle_cpu_s", seconds)
    except spicerun.SimulationError as error:
        failed.append(f"settling: {error}")

    # ---------------------------------------------------------------- frequency noise of the lines

    cpu += vco_lines.report(lines_job.result())

    spicerun.emit("cpu_s", cpu)
    if failed:
        raise spicerun.SimulationError("; ".join(failed))

if __name__ == "__main__":
    main()
