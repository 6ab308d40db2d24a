#!/usr/bin/env python3
# ============================================================================
# model.py        block runs for the loop model, then the model
# ============================================================================

import argparse
import os
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_jitter
import spicerun
from vco import STEPS_V, TAP_V, band_curve, control_capacitance, plateau_cycles, standin_supply

ROOT = spicerun.ROOT

# ---------------------------------------------------------------- settings

BANDS          = range(16)
BASIS_BANDS    = (0, 1, 2, 4, 8)
ESTIMATE_LIMIT = 10e6       # Hz, a quarter of a band step
CODES          = range(64)
RESET_CODE     = 29         # pll_ctrl's ICP_NOMINAL
PUMP_GRID_V    = [round(0.35 + 0.1 * k, 2) for k in range(12)]
TARGET_HZ      = 4.0e9
PFD_OFFSETS_PS = (0.0, 20.0)
DIV_SETTLED    = 10e-9      # s, start of the divider readings; the deck stops at 26 ns
TEMPERATURES   = (-40.0, -6.0, 27.0, 66.0, 105.0)
RAMPS          = ((27.0, -40.0), (27.0, 105.0), (-40.0, 105.0), (105.0, -40.0))
RAMP_CYCLES    = 12500
HOLD_CYCLES    = 250
BANDWIDTH_MHZ  = (3.0, 5.0)


# ---------------------------------------------------------------- log tables

def table(log, prefix):
    """Rows 'prefix KEY : v0 v1 ...' that a deck echoed, as {KEY: [values]}."""
    found = {}
    pattern = re.compile(rf"^{re.escape(prefix)}\s*(\S*)\s*:\s*(.*)$")
    for line in log.splitlines():
        match = pattern.match(line.strip())
        if match:
            found[match.group(1)] = [spicerun.spice_number(field) for field in match.group(2).split()]
    if not found:
        raise spicerun.SimulationError(f"no '{prefix}' rows in the log")
    return found


def plain(deck, name, values=None, stdcells=True, table_file=None, tolerated=()):
    """Run a plain deck; log is the text of table_file when the deck writes one, else ngspice's log.

    Tables go to a file of their own because ngspice's warnings on stderr
    can land inside a long echoed line of its log.
    """
    if table_file:
        (spicerun.run_folder(name) / table_file).unlink(missing_ok=True)
    figures, folder, seconds = spicerun.plain(deck, name, values, stdcells=stdcells, tolerated=tolerated)
    path = folder / (table_file or f"{name}.log")
    if not path.exists():
        raise spicerun.SimulationError(f"{name}: {path.name} was not written")
    return figures, path.read_text(errors="replace"), folder, seconds


# ---------------------------------------------------------------- loop filter

def filter_fit(frequency, admittance):
    """R, C1 and C2 of the series R-C1 branch in parallel with C2.

    Y = jwC2 + jwC1 / (1 + jwRC1). The lowest point gives C1 + C2, the
    highest C2, and the real part at the lowest point gives R, from
    Re Y = w^2 R C1^2 / (1 + (w R C1)^2) taken at its smaller root.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if len(frequency) < 3 or len(frequency) != len(admittance):
        raise ValueError("filter fit needs at least three matched points")
    omega = 2 * np.pi * frequency
    total = admittance[0].imag / omega[0]
    c2 = admittance[-1].imag / omega[-1]
    c1 = total - c2
    if not (c1 > 0 and c2 > 0):
        raise ValueError(f"filter fit gives C1 {c1:.3g} F and C2 {c2:.3g} F")

    # the point nearest the zero resolves R best
    zero = np.argmin(np.abs(admittance.real / np.abs(admittance) - 0.5))
    w, real = omega[zero], admittance[zero].real
    a = real * (w * c1) ** 2
    b = -(w ** 2) * c1 ** 2
    disc = b * b - 4 * a * real
    if not (real > 0 and disc >= 0):
        raise ValueError("filter fit finds no resistance")
    roots = sorted([(-b - np.sqrt(disc)) / (2 * a), (-b + np.sqrt(disc)) / (2 * a)])
    model = lambda r: 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)
    r = min(roots, key=lambda r: np.max(np.abs(model(r) / admittance - 1)))
    error = float(np.max(np.abs(model(r) / admittance - 1)))
    return r, c1, c2, error


def loop_filter():
    _, log, _, seconds = plain("model_lpf", "lpf", stdcells=False, table_file="lpf.txt")
    frequency = table(log, "lpf_frequency")[""]
    real = table(log, "lpf_real")[""]
    imag = table(log, "lpf_imag")[""]
    admittance = np.array(real) + 1j * np.array(imag)
    return filter_fit(frequency, admittance), seconds


# ---------------------------------------------------------------- pump

def pump(codes, lanes=1):
    """Up and down tables of the given codes, as ({code: [A]}, {code: [A]}), and the CPU seconds."""
    codes = sorted(set(codes))
    run = lambda code: plain("model_pump", f"pump{code:02d}", {"code": code}, table_file="pump.txt")
    with ThreadPoolExecutor(max_workers=lanes) as pool:
        runs = list(pool.map(run, codes))
    up, down, seconds = {}, {}, 0.0
    for code, (_, log, _, cpu) in zip(codes, runs):
        seconds += cpu
        rows = table(log, "pump_")
        if rows.get("bits") != [code]:
            raise spicerun.SimulationError(f"pump run for code {code} set bits {rows.get('bits')}")
        for name in ("up", "down"):
            if len(rows.get(name, [])) != len(PUMP_GRID_V):
                raise spicerun.SimulationError(f"pump {name} row of code {code} missing or short")
        up[code], down[code] = rows["up"], rows["down"]
    return (up, down), seconds


# ---------------------------------------------------------------- detector

def reset_pulse(figures):
    """The shorter of the up and dn pulses with ref and fb aligned, s."""
    widths = (figures["upfall"] - figures["uprise"], figures["dnfall"] - figures["dnrise"])
    if min(widths) <= 0:
        raise spicerun.SimulationError(f"detector pulse widths {widths} are not positive")
    return min(widths)


def detector(pump_up, pump_down):
    """Reset pulse, window delay and the fb skew that the model's pump tables leave over.

    Both runs end with a reference edge that fb does not follow, and the
    first gives the window delay from it.
    """
    runs = [plain("model_pfd", f"pfd{offset:.0f}", {"offset": f"{offset}p"}) for offset in PFD_OFFSETS_PS]
    (first, _, _, s0), (second, _, _, s1) = runs
    seconds = s0 + s1
    reset = reset_pulse(first)

    # fb delay at which the pump nets no charge, from the two runs
    (x0, q0), (x1, q1) = [(offset * 1e-12, run[0]["charge"]) for offset, run in zip(PFD_OFFSETS_PS, runs)]
    if q1 == q0:
        raise spicerun.SimulationError("detector charge does not move with the feedback delay")
    offset = x0 - q0 * (x1 - x0) / (q1 - q0)

    # The model's own tables give an offset from the up and down mismatch at
    # 0.9 V; the rest is timing skew inside the detector.
    up = np.interp(0.9, PUMP_GRID_V, pump_up[RESET_CODE])
    down = np.interp(0.9, PUMP_GRID_V, pump_down[RESET_CODE])
    skew = reset * (down - up) / up - offset

    window = first["winrise"] - first["lateup"]
    if window <= 0:
        raise spicerun.SimulationError(f"win rose {window * 1e12:.1f} ps after up")
    return {"reset": reset, "offset": offset, "skew": skew, "window": window,
            "win_lock": int(first["winmax"] > spicerun.corner()["vdd"] / 2)}, seconds


# ---------------------------------------------------------------- taps

def taps():
    figures, log, folder, seconds = plain("model_vtap", "vtap", table_file="vtap.txt")
    rows = table(log, "tap_")
    voltage, resistance = [], []
    for tap in range(8):
        open_v, loaded_v = rows[str(tap)]
        voltage.append(open_v)
        resistance.append((loaded_v - open_v) / 10e-6)
    return voltage, resistance, seconds


# ---------------------------------------------------------------- regulator start

def regulator():
    ldo_on = 0.1e-6 + 512e-9
    figures, _, _, seconds = plain("model_ldo", "ldo", {"ldo_on": f"{ldo_on * 1e6:.3f}u"})
    return figures["tgood"] - ldo_on, figures["vreg_end"], seconds


# ---------------------------------------------------------------- dividers

def whole_periods(edges, start):
    """Edges after start, cut to an even count.

    Rising and falling edges alternate, so an even count weighs both alike.
    Their delays differ by up to 30 ps in the dividers, and an odd count
    moved the mean with the length of the run.
    """
    edges = edges[edges > start]
    return edges[:len(edges) // 2 * 2]


def stage_delay(time, before, after, start):
    """Mean delay from the latest edge of either sign of before to each edge of after past start."""
    inputs = np.sort(np.concatenate([crossing_times(time, before, sign) for sign in (True, False)]))
    outputs = np.sort(np.concatenate([crossing_times(time, after, sign) for sign in (True, False)]))
    outputs = whole_periods(outputs, start)
    if len(inputs) < 2 or len(outputs) < 2:
        raise spicerun.SimulationError("divider stage gives too few edges")
    index = np.searchsorted(inputs, outputs) - 1
    return float(np.mean(outputs[index >= 0] - inputs[index[index >= 0]]))


def crossing_times(time, signal, rising):
    above = signal >= 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def dividers():
    """Delay from the tank's crossing to fb, stage by stage, and from ref's fall to clk.

    Each stage's delay is taken to the latest input edge of either sign, so a
    stage slower than half its input period would read short.
    """
    vdd = spicerun.corner()["vdd"]
    _, _, folder, seconds = plain("model_div", "div")
    data = np.loadtxt(folder / "div.txt", skiprows=1)
    names = (folder / "div.txt").read_text().split("\n", 1)[0].lower().split()
    column = {name: data[:, index] for index, name in enumerate(names)}
    time = column["time"]
    half = vdd / 2
    stages = [
        (column["v(inp)"] - column["v(inn)"], column["v(d2)"] - column["v(d2b)"]),
        (column["v(d2)"] - column["v(d2b)"], column["v(d4)"] - column["v(d4b)"]),
        (column["v(d4)"] - column["v(d4b)"], column["v(d4c)"] - half),
        (column["v(d4c)"] - half, column["v(d8)"] - half),
        (column["v(d8)"] - half, column["v(d16)"] - half),
        (column["v(d16)"] - half, column["v(fb)"] - half),
    ]
    delays = [stage_delay(time, before, after, DIV_SETTLED) for before, after in stages]

    ref_falls = crossing_times(time, column["v(ref)"] - half, False)
    clk_edges = np.sort(np.concatenate([crossing_times(time, column["v(clk)"] - half, sign)
                                        for sign in (True, False)]))
    clk_edges = whole_periods(clk_edges, DIV_SETTLED)
    index = np.searchsorted(ref_falls, clk_edges) - 1
    if len(clk_edges) < 2 or np.any(index < 0):
        raise spicerun.SimulationError("clk divider gives too few edges")
    clock = float(np.mean(clk_edges - ref_falls[index]))

    fb_rise = crossing_times(time, column["v(fb)"] - half, True)
    fbq_rise = crossing_times(time, column["v(fbq)"] - half, True)
    fb_rise = fb_rise[fb_rise > DIV_SETTLED]
    lags = [fbq_rise[fbq_rise > edge][0] - edge for edge in fb_rise if np.any(fbq_rise > edge)]
    if not lags:
        raise spicerun.SimulationError("no fbq edge follows fb in the divider run")
    lag = float(np.mean(lags))
    return sum(delays), delays, clock, lag, seconds


# ---------------------------------------------------------------- oscillator

def superposed(swept):
    """Every band's curve in Hz from the all-off band and the band of each bank bit alone.

    Each bit switches its own unit into the tank, so 1/f^2 of a band is that
    of the all-off band plus the change that each of its bits makes alone.
    """
    inverse = {code: 1 / np.asarray(swept[code], dtype=float) ** 2 for code in BASIS_BANDS}
    curves = {}
    for code in BANDS:
        total = inverse[0] + sum(inverse[1 << bit] - inverse[0] for bit in range(4) if code >> bit & 1)
        curves[code] = list(1 / np.sqrt(total))
    return curves


def nearest_band(curves):
    """The band whose curve passes nearest the target at the search tap."""
    return min(curves, key=lambda code: abs(np.interp(TAP_V, STEPS_V, curves[code]) - TARGET_HZ))


def band_curves(supply, known=None):
    """All 16 band curves in Hz, the swept bands, the estimate's largest error and the CPU seconds.

    The bank's bits are swept alone, and every other band is estimated from
    them. The band nearest the target and the neighbour on the other side of
    it, between which the search chooses, are always swept, and the
    estimate's error at the swept bands outside the basis is printed. Every
    band is swept when that error exceeds ESTIMATE_LIMIT. known holds sweeps
    already made on the same stand-in supply, as band_curve gives them.
    """
    swept = {code: [ghz * 1e9 for _, ghz in curve] for code, curve in (known or {}).items()}
    cpu = 0.0

    def sweep(codes):
        nonlocal cpu
        for code in codes:
            if code not in swept:
                curve, seconds = band_curve(code, supply)
                swept[code] = [ghz * 1e9 for _, ghz in curve]
                cpu += seconds

    sweep(BASIS_BANDS)
    while True:
        curves = {**superposed(swept), **swept}
        preset = nearest_band(curves)
        partner = preset + (1 if np.interp(TAP_V, STEPS_V, curves[preset]) > TARGET_HZ else -1)
        wanted = [code for code in (preset, partner) if code in BANDS and code not in swept]
        if not wanted:
            break
        sweep(wanted)
    if set(swept) <= set(BASIS_BANDS):
        sweep([min(sorted(set(BANDS) - set(BASIS_BANDS)), key=lambda code: abs(code - preset))])

    estimate = superposed(swept)
    error = max(np.max(np.abs(np.subtract(estimate[code], swept[code])))
                for code in swept if code not in BASIS_BANDS)
    if error > ESTIMATE_LIMIT:
        sweep(BANDS)
    return {**estimate, **swept}, sorted(swept), error, cpu


def oscillator(known_bands=None, known_point=None):
    """Band curves, the control node's capacitance and DC current near lock.

    known_point is a point run that the caller has made at this corner, as
    (band, lock_v, rows, capacitance); it stands in for this one when its
    band and lock voltage are the ones found here.
    """
    supply, cpu = standin_supply()
    curves, swept, estimate_error, seconds = band_curves(supply, known_bands)
    cpu += seconds

    preset = nearest_band(curves)
    curve = curves[preset]
    if not curve[0] <= TARGET_HZ <= curve[-1]:
        raise spicerun.SimulationError(f"band {preset} does not hold 4 GHz")
    lock_v = float(np.interp(TARGET_HZ, curve, STEPS_V))

    if known_point and known_point[0] == preset and f"{known_point[1]:.4f}" == f"{lock_v:.4f}":
        rows, capacitance = known_point[2:]
    else:
        rows, capacitance, seconds = control_capacitance(preset, lock_v)
        cpu += seconds
    times, whole = plateau_cycles(rows)
    settled_hz = (len(times) - 1) / (times[-1] - times[0])

    # The sweeps start from rest on stand-in sources and read a little low
    # against the regulated plateau, so every curve takes the plateau's shift.
    shift = settled_hz - float(np.interp(lock_v, STEPS_V, curve))
    curves = {code: [f + shift for f in values] for code, values in curves.items()}

    # Positive i(vctrl) is current that the oscillator drives into vctrl.
    current = float(np.mean([row[4] for row in whole]))
    (v_low, c_low), (v_high, c_high) = sorted(capacitance.items())
    return {"curves": curves, "preset": preset, "lock_v": lock_v, "shift": shift, "swept": swept,
            "estimate_error": estimate_error, "c_low": c_low, "c_high": c_high, "current": current}, cpu


# ---------------------------------------------------------------- model input

def input_file(path, where, fit, pump_tables, pfd, tap_v, tap_r, start, delay, clock, lag, osc):
    r, c1, c2, _ = fit
    up, down = pump_tables
    line = lambda name, values, unit: f"{name:<22} " + " ".join(f"{v:.7g}" for v in np.atleast_1d(values)) + f"  {unit}"
    lines = [
        f"# loop model input, corner {where['name']}, schematic block runs of bench model",
        line("supply_voltage", where["vdd"], "V"),
        line("reference_frequency", 125e6, "Hz"),
        line("divide_ratio", 32, "1"),
        line("temperature", where["temp"], "C"),
        line("filter_r", r, "ohm"),
        line("filter_c1", c1, "F"),
        line("filter_c2", c2, "F"),
        line("control_voltage", [STEPS_V[0], STEPS_V[-1]], "V"),
        line("control_capacitance", [osc["c_low"], osc["c_high"]], "F"),
        line("control_current", osc["current"], "A"),
        line("pump_voltage", PUMP_GRID_V, "V"),
    ]
    lines += [line(f"pump_up_{code:02d}", up[code], "A") for code in sorted(up)]
    lines += [line(f"pump_down_{code:02d}", down[code], "A") for code in sorted(down)]
    lines += [
        line("pfd_reset", pfd["reset"], "s"),
        line("pfd_skew", pfd["skew"], "s"),
        line("window_delay", pfd["window"], "s"),
        line("divider_delay", delay, "s"),
        line("clock_delay", clock, "s"),
        line("regulator_start", start, "s"),
        line("tap_voltage", tap_v, "V"),
        line("tap_resistance", tap_r, "ohm"),
        line("band_voltage", STEPS_V, "V"),
    ]
    lines.append("# bands " + " ".join(str(code) for code in osc["swept"]) + " swept, the others from the bank's bits")
    lines += [line(f"band_{code:02d}", osc["curves"][code], "Hz") for code in BANDS]
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- temperature ramps
# Off the corner's temperature the bands are swept on the vco bench's deck
# with stand-in sources from the bias and regulator at that temperature and
# the plateau shift of the corner. At a start temperature every band that the
# calibration visits is swept, found by running the trim until the model no
# longer refuses a band. Along a ramp only the calibrated band runs, swept at
# every one of TEMPERATURES inside the ramp. No curve off the corner's
# temperature is derived.

def ramp_name(start, end):
    """Figure prefix of a ramp, with m for minus: drift_27_to_m40."""
    text = lambda celsius: f"m{-celsius:g}" if celsius < 0 else f"{celsius:g}"
    return f"drift_{text(start)}_to_{text(end)}"


def ramp_temperatures(start, end):
    """The measured temperatures that a ramp passes, ends included."""
    low, high = sorted((start, end))
    return [celsius for celsius in TEMPERATURES if low <= celsius <= high]


def temperature_file(celsius):
    """An include that sets the circuit temperature, read after the corner's header."""
    path = spicerun.corner()["dir"] / f"celsius_{celsius:g}.spice"
    path.write_text(f"* drift temperature\n.temp {celsius:g}\n")
    return path


class TemperatureCurves:
    """Band curves in Hz off the corner's temperature, swept on demand from two lanes."""

    def __init__(self, shift):
        self.shift = shift
        self.curves = {}
        self.cpu = 0.0
        self._supplies = {}
        self._lock = threading.Lock()
        self._temperature_locks = {celsius: threading.Lock() for celsius in TEMPERATURES}

    def has(self, celsius, band):
        with self._lock:
            return band in self.curves.get(celsius, {})

    def snapshot(self):
        with self._lock:
            return {celsius: dict(found) for celsius, found in self.curves.items()}

    def supply(self, celsius):
        with self._temperature_locks[celsius]:
            if celsius not in self._supplies:
                supply, seconds = standin_supply([temperature_file(celsius)], f"_{celsius:g}C")
                self._supplies[celsius] = supply
                self._add(seconds)
            return self._supplies[celsius]

    def sweep(self, celsius, band):
        if self.has(celsius, band):
            return
        supply = self.supply(celsius)
        curve, seconds = band_curve(band, supply, [temperature_file(celsius)], f"_{celsius:g}C")
        with self._lock:
            self.curves.setdefault(celsius, {})[band] = [ghz * 1e9 + self.shift for _, ghz in curve]
            self.cpu += seconds

    def _add(self, seconds):
        with self._lock:
            self.cpu += seconds


def missing_band(message):
    """The band that the model refused for want of a curve, or None for any other failure."""
    match = re.search(r"band (\d+) has no curve at", message)
    return int(match.group(1)) if match else None


def search_bands(celsius, curves, trim):
    """Sweep at celsius every band that the calibration visits; the trim's figures once it runs.

    trim(celsius) returns the trim's figures, or the band that the model
    refused, after writing the curves known so far.
    """
    for _ in range(len(BANDS) + 1):
        found = trim(celsius)
        if isinstance(found, dict):
            return found
        if curves.has(celsius, found):
            raise spicerun.SimulationError(f"model refused band {found} at {celsius:g} C, which has a curve")
        curves.sweep(celsius, found)
    raise spicerun.SimulationError(f"calibration at {celsius:g} C still refused after every band")


def drift_lines(where, curves):
    """Input lines of the curves off the corner's temperature, coldest first."""
    line = lambda name, values, unit: f"{name:<22} " + " ".join(f"{v:.7g}" for v in np.atleast_1d(values)) + f"  {unit}"
    temperatures = sorted(celsius for celsius, found in curves.items() if found and celsius != where["temp"])
    if not temperatures:
        return []
    lines = [f"# band curves off the corner's temperature, schematic block runs of bench model at {where['name']}",
             line("drift_temperature", temperatures, "C")]
    for index, celsius in enumerate(temperatures, 1):
        bands = sorted(curves[celsius])
        lines.append(line(f"drift_band_t{index}", bands, "1"))
        lines += [line(f"band_{code:02d}_t{index}", curves[celsius][code], "Hz") for code in bands]
    return lines


def replaced_bands(text, curves):
    """Input text with the band_NN lines of the given bands at the corner's temperature replaced."""
    lines = text.splitlines()
    for band, curve in curves.items():
        name = f"band_{band:02d}"
        index = [k for k, line in enumerate(lines) if line.split()[:1] == [name]]
        if len(index) != 1:
            raise spicerun.SimulationError(f"model input holds {len(index)} {name} lines")
        lines[index[0]] = f"{name:<22} " + " ".join(f"{f:.7g}" for f in curve) + "  Hz"
    return "\n".join(lines) + "\n"


def lowest(values):
    """(ramp, value) of the lowest value in {ramp: value}."""
    if not values:
        raise ValueError("no values to choose from")
    if not all(np.isfinite(value) for value in values.values()):
        raise ValueError(f"a value is not finite: {values}")
    name = min(values, key=lambda key: values[key])
    return name, values[name]


def worst_bandwidth(values, low=BANDWIDTH_MHZ[0], high=BANDWIDTH_MHZ[1]):
    """(ramp, value) farthest outside low to high, or nearest an edge when every value is inside."""
    if not values:
        raise ValueError("no values to choose from")
    if not all(np.isfinite(value) for value in values.values()):
        raise ValueError(f"a value is not finite: {values}")
    name = min(values, key=lambda key: min(values[key] - low, high - values[key]))
    return name, values[name]


# ---------------------------------------------------------------- model runs

def build_model(rtl_dir, folder, preset=True):
    """The model binaries, built in the run folder from pll_ctrl in rtl_dir; the preset one only when asked."""
    targets = [f"{folder}/pllmodel"] + ([f"{folder}/pllmodel_preset"] if preset else [])
    result = subprocess.run(["make", "-C", str(ROOT / "model"), f"RTL_DIR={Path(rtl_dir).resolve()}",
                             f"BUILD={folder}", *targets],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise spicerun.SimulationError("model build failed:\n" + result.stdout.decode(errors="replace")[-3000:])
    return folder / "pllmodel", (folder / "pllmodel_preset" if preset else None)


def run_model(binary, arguments):
    result = subprocess.run([str(binary)] + arguments, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                            stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise spicerun.SimulationError(f"model {' '.join(arguments)} failed: "
                                       + result.stderr.decode(errors="replace"))
    return spicerun.figures(result.stdout.decode()), result.stdout.decode()


def measure_blocks(known_bands=None, known_point=None):
    """Every block run that the model needs at this corner, with their figures printed.

    known_bands holds band sweeps that the caller has already made at this
    corner on vco.standin_supply(), as {code: vco.band_curve(code, supply)[0]},
    and known_point a point run, as oscillator() takes it.
    """
    where = spicerun.corner()
    blocks, cpu = {"where": where}, {}

    # two lanes of about equal length: the band curves, and the rest
    with ThreadPoolExecutor(max_workers=2) as pool:
        oscillator_lane = pool.submit(oscillator, known_bands, known_point)
        blocks["fit"], cpu["lpf"] = loop_filter()
        blocks["pump"], cpu["pump"] = pump([RESET_CODE])
        blocks["pfd"], cpu["pfd"] = detector(*blocks["pump"])
        blocks["tap_v"], blocks["tap_r"], cpu["vtap"] = taps()
        blocks["start"], vreg_end, cpu["ldo"] = regulator()
        blocks["delay"], stages, blocks["clock"], blocks["lag"], cpu["div"] = dividers()
        blocks["osc"], cpu["vco"] = oscillator_lane.result()

    r, c1, c2, error = blocks["fit"]
    up, down = blocks["pump"]
    pfd, osc = blocks["pfd"], blocks["osc"]
    print(f"# block runs at {where['name']}, schematic")
    spicerun.emit("filter_r_kohm", r * 1e-3)
    spicerun.emit("filter_c1_pf", c1 * 1e12)
    spicerun.emit("filter_c2_pf", c2 * 1e12)
    spicerun.emit("filter_fit_error_pct", error * 100)
    spicerun.emit(f"pump_up_{RESET_CODE}_ua", np.interp(0.9, PUMP_GRID_V, up[RESET_CODE]) * 1e6)
    spicerun.emit(f"pump_down_{RESET_CODE}_ua", np.interp(0.9, PUMP_GRID_V, down[RESET_CODE]) * 1e6)
    spicerun.emit("pfd_reset_ps", pfd["reset"] * 1e12)
    spicerun.emit("pfd_offset_ps", pfd["offset"] * 1e12)
    spicerun.emit("pfd_skew_ps", pfd["skew"] * 1e12)
    spicerun.emit("window_delay_ps", pfd["window"] * 1e12)
    spicerun.emit("search_tap_v", blocks["tap_v"][4])
    spicerun.emit("tap_resistance_kohm", max(blocks["tap_r"]) * 1e-3)
    spicerun.emit("regulator_start_us", blocks["start"] * 1e6)
    spicerun.emit("vreg_v", vreg_end)
    print("# divider stage delays, ps: " + " ".join(f"{stage * 1e12:.1f}" for stage in stages))
    spicerun.emit("divider_delay_ns", blocks["delay"] * 1e9)
    spicerun.emit("clock_delay_ns", blocks["clock"] * 1e9)
    spicerun.emit("fbq_lag_ns", blocks["lag"] * 1e9)
    reused = sorted(known_bands or {})
    print("# bands swept: " + " ".join(str(code) for code in osc["swept"])
          + (" (" + " ".join(map(str, reused)) + " given)" if reused else "")
          + "; the others from the bank's bits swept alone")
    spicerun.emit("band_estimate_error_mhz", osc["estimate_error"] * 1e-6)
    spicerun.emit("band_shift_mhz", osc["shift"] * 1e-6)
    spicerun.emit("cvctrl_low_ff", osc["c_low"] * 1e15)
    spicerun.emit("cvctrl_high_ff", osc["c_high"] * 1e15)
    spicerun.emit("vctrl_current_ua", osc["current"] * 1e6)
    print("# block run cpu, s: " + " ".join(f"{name} {seconds:.1f}" for name, seconds in cpu.items()))
    spicerun.emit("block_cpu_s", sum(cpu.values()))
    return blocks


def write_input(path, blocks):
    input_file(path, blocks["where"], blocks["fit"], blocks["pump"], blocks["pfd"], blocks["tap_v"], blocks["tap_r"],
               blocks["start"], blocks["delay"], blocks["clock"], blocks["lag"], blocks["osc"])


def step_errors(text):
    """Reference edge times and fb minus ref, both in s, from the model's step mode."""
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith("edge ")]
    if not rows:
        raise spicerun.SimulationError("model step run printed no edges")
    table = np.array(rows, dtype=float)
    if not np.array_equal(table[:, 0], np.arange(len(table))):
        raise spicerun.SimulationError("model step run skipped an edge")
    return table[:, 1] * 1e-9, table[:, 2] * 1e-12


def trim_at(binary, model_input, curves, celsius):
    """The trim's figures at celsius on the curves known so far, or the band that the model refused."""
    where = spicerun.corner()
    path = where["dir"] / f"model_input_trim_{celsius:g}C.txt"
    path.write_text(Path(model_input).read_text() + "\n".join(drift_lines(where, curves.snapshot())) + "\n")
    result = subprocess.run([str(binary), "trim", str(path), "--celsius", f"{celsius:g}"],
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, stdin=subprocess.DEVNULL)
    message = result.stderr.decode(errors="replace")
    if result.returncode == 0:
        return spicerun.figures(result.stdout.decode())
    band = missing_band(message)
    if result.returncode == 1 and band is not None:
        return band
    raise spicerun.SimulationError(f"model trim at {celsius:g} C failed: {message}")


def ramps(binary, model_input, blocks, figures):
    """The four temperature ramps: sweeps, calibration at each start, the runs and their worst figures.

    Each ramp calibrates and locks at its start temperature, then runs over
    RAMP_CYCLES reference cycles (100 us), over 100 times the loop's
    settling time, so the loop follows the drift quasi-statically.
    """
    where = spicerun.corner()
    corner_c = where["temp"]
    if corner_c not in TEMPERATURES:
        raise spicerun.SimulationError(f"the corner's {corner_c:g} C is not one of {TEMPERATURES}")
    curves = TemperatureCurves(blocks["osc"]["shift"])

    # calibration at every start temperature
    calibrated = {corner_c: (int(figures["band"]), int(figures["code"]))}
    others = sorted({start for start, _ in RAMPS} - {corner_c})
    with ThreadPoolExecutor(max_workers=2) as pool:
        trims = list(pool.map(lambda celsius: search_bands(
            celsius, curves, lambda at: trim_at(binary, model_input, curves, at)), others))
    for celsius, trimmed in zip(others, trims):
        calibrated[celsius] = (int(trimmed["band"]), int(trimmed["code"]))
    searched = curves.snapshot()

    # The calibrated band at every temperature of its ramps. A ramp band that
    # the corner's curves only estimate from the bank's bits is swept at the
    # corner's temperature too and replaces the estimate in the ramps' input.
    ramp_bands = sorted({band for band, _ in calibrated.values()})
    estimated = [band for band in ramp_bands if band not in blocks["osc"]["swept"]]
    wanted = sorted({(calibrated[start][0], celsius) for start, end in RAMPS
                     for celsius in ramp_temperatures(start, end) if celsius != corner_c}
                    | {(band, corner_c) for band in estimated})
    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(lambda item: curves.sweep(item[1], item[0]), wanted))

    # pump tables of the codes trimmed off the corner's temperature
    codes = sorted({code for _, code in calibrated.values()} - set(blocks["pump"][0]))
    pump_cpu = 0.0
    if codes:
        (up, down), pump_cpu = pump(codes, lanes=2)
        blocks["pump"][0].update(up)
        blocks["pump"][1].update(down)
        write_input(model_input, blocks)

    for celsius in sorted(calibrated):
        band, code = calibrated[celsius]
        print(f"# calibration at {celsius:g} C: band {band}, code {code}")
    found = curves.snapshot()
    for celsius in sorted(found):
        for_search = sorted(searched.get(celsius, {}))
        print(f"# bands swept at {celsius:g} C: " + " ".join(map(str, sorted(found[celsius])))
              + f" ({' '.join(map(str, for_search)) or 'none'} for the calibration's search), none derived")
    print(f"# ramp bands at the corner's {corner_c:g} C: " + " ".join(map(str, ramp_bands))
          + (", of which " + " ".join(map(str, estimated)) + " swept again in place of the estimate from the bank's bits"
             if estimated else ", all swept"))
    corner_curves = {**blocks["osc"]["curves"], **found.pop(corner_c, {})}
    for band in ramp_bands:
        at_tap = {celsius: np.interp(TAP_V, STEPS_V, found[celsius][band])
                  for celsius in found if band in found[celsius]}
        at_tap[corner_c] = np.interp(TAP_V, STEPS_V, corner_curves[band])
        print(f"# band {band} at the search tap: " + ", ".join(f"{celsius:g} C {f * 1e-9:.4f} GHz"
                                                           for celsius, f in sorted(at_tap.items())))
    spicerun.emit("drift_block_cpu_s", curves.cpu + pump_cpu)

    # the ramps, two at a time
    drift_input = where["dir"] / "model_input_drift.txt"
    text = replaced_bands(Path(model_input).read_text(), {band: corner_curves[band] for band in estimated})
    drift_input.write_text(text + "\n".join(drift_lines(where, found)) + "\n")
    run = lambda ramp: run_model(binary, ["drift", str(drift_input), "--from-c", f"{ramp[0]:g}", "--to-c", f"{ramp[1]:g}",
                                          "--ramp-cycles", str(RAMP_CYCLES), "--hold-cycles", str(HOLD_CYCLES)])
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(run, RAMPS))
    spicerun.emit("drift_model_cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before)

    per_ramp = {}
    for (start, end), (drifted, text) in zip(RAMPS, results):
        name = ramp_name(start, end)
        if "drift_band" in drifted and int(drifted["drift_band"]) != calibrated[start][0]:
            raise spicerun.SimulationError(f"{name} calibrated band {drifted.get('drift_band')}, "
                                           f"the trim at {start:g} C band {calibrated[start][0]}")
        print(f"# {name}: " + " ".join(line.lstrip("# ") for line in text.splitlines() if line.startswith("#")))
        for key, value in drifted.items():
            if not key.startswith("drift_"):
                raise spicerun.SimulationError(f"model drift printed {key}")
            spicerun.emit(name + key[len("drift"):], value)
        per_ramp[name] = drifted
    worst_figures(per_ramp)


def worst_figures(per_ramp):
    """drift_locked, drift_margin_v and drift_pm_deg as the lowest over the ramps, drift_bw_mhz as the worst placed."""
    locked = {name: found.get("drift_locked", 0) for name, found in per_ramp.items()}
    name, value = lowest(locked)
    print(f"# drift_locked from {name}")
    spicerun.emit("drift_locked", value)
    for key, choose in (("drift_margin_v", lowest), ("drift_pm_deg", lowest), ("drift_bw_mhz", worst_bandwidth)):
        missing = [name for name, found in per_ramp.items() if key not in found]
        if missing:
            print(f"# {key} not printed: no figure from " + " ".join(missing))
            continue
        name, value = choose({name: found[key] for name, found in per_ramp.items()})
        print(f"# {key} from {name}")
        spicerun.emit(key, value)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", default=os.environ.get("RTL_DIR", str(ROOT / "rtl")), help="pll_ctrl folder")
    parser.add_argument("--all-codes", action="store_true",
                        help="measure every pump code, as the logic bench's parameter sets need")
    options = parser.parse_args()
    where = spicerun.corner()
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # the model builds beside the block runs
    with ThreadPoolExecutor(max_workers=1) as pool:
        build = pool.submit(build_model, options.rtl, where["dir"] / "model", False)
        blocks = measure_blocks()
        binary, _ = build.result()
    model_input = where["dir"] / "model_input.txt"
    write_input(model_input, blocks)

    # ---------------------------------------------------------------- pump codes of the trim
    # The detector stays disabled through calibration, so the model finds the
    # trimmed code before it reads any pump table. That code and its two
    # neighbours are measured, beside the reset code of measure_blocks.

    trimmed, _ = run_model(binary, ["trim", str(model_input)])
    code = int(trimmed["code"])
    wanted = CODES if options.all_codes else [code - 1, code, code + 1]
    (up, down), seconds = pump([c for c in wanted if c in CODES and c not in blocks["pump"][0]], lanes=2)
    blocks["pump"][0].update(up)
    blocks["pump"][1].update(down)
    print(f"# trim: band {int(trimmed['band'])}, code {code}, pump tables of codes "
          + " ".join(str(c) for c in sorted(blocks["pump"][0])))
    spicerun.emit("trim_pump_cpu_s", seconds)
    write_input(model_input, blocks)

    # ---------------------------------------------------------------- model

    figures, text = run_model(binary, ["coldstart", str(model_input)])
    print("# model: " + " ".join(line.lstrip("# ") for line in text.splitlines() if line.startswith("#")))
    for name, value in figures.items():
        spicerun.emit(name, value)

    # trim one code either side, to show the bandwidth's margin to its limits
    suffix = "" if figures.get("sequencer") else "_preset"
    for offset, label in ((-1, "below"), (1, "above")):
        shifted, _ = run_model(binary, ["coldstart", str(model_input), "--code-offset", str(offset)])
        if f"bw{suffix}_mhz" in shifted:
            spicerun.emit(f"bw{suffix}_code_{label}_mhz", shifted[f"bw{suffix}_mhz"])

    # ---------------------------------------------------------------- jitter and temperature ramps
    # The jitter row is given at tt alone, and its runs go beside the ramps.

    if not figures.get("sequencer"):
        raise spicerun.SimulationError("the drift case needs pll_ctrl's calibration sequencer")
    with ThreadPoolExecutor(max_workers=1) as pool:
        noise = pool.submit(model_jitter.jitter, binary, model_input, figures, blocks["pfd"]) \
            if where["name"] == "tt" else None
        ramps(binary, model_input, blocks, figures)
        if noise:
            for name, value in noise.result().items():
                spicerun.emit(name, value)
    spicerun.emit("cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started)


if __name__ == "__main__":
    main()
