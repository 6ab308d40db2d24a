#!/usr/bin/env python3
# ============================================================================
# logic.py        self-checking pll_ctrl cases around the loop model
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun

ROOT = spicerun.ROOT

# Parameter sets copied from the input files that the model bench wrote from
# its block runs (schematic) at tt, ss and ff, since this bench runs at no corner.
PARAMETERS = {corner: ROOT / "model" / "params" / f"{corner}.txt" for corner in ("tt", "ss", "ff")}

# ---------------------------------------------------------------- settings

LOCK_BUDGET_US = 40.0
BANDWIDTH_MHZ  = (3.0, 5.0)
GAINS          = (51e6, 100e6, 208e6)
PUMP_BASE_A    = 125e-6       # DAC code 0; codes 32 to 63 take twice the step
PUMP_STEP_A    = 5e-6
PUMP_CODES     = 64
PUMP_TARGET_A  = 270e-6
GAIN_TARGET    = 100.0        # MHz/V
GAIN_READ_UNIT = 1.0          # MHz/V, KVCO's resolution
RESET_CODE     = 29
STEP_LIMIT     = 0.05         # largest code step over the current, trim range
SEARCH_TAP     = 4
BAND_STEPS     = (0.0, 0.25, 0.5, 0.75, 1.0)
# Gain and search-tap error of the band that the search keeps, chosen so
# that the near tap reads 3 to 15 MHz on the far tap's side.
NEAR_CASES     = ((60e6, 15e6), (100e6, 18e6))
# A band that the binary search tries in its first three steps (6), at
# these search-tap errors, near zero, where a window sees the fewest steps
# and runs longest, at every typed-in corner.
ON_TAP_BAND    = 6
ON_TAP_HZ      = (0.0, 3e6, -3e6)
START_PHASES   = (0, 8, 16, 24)
HELD_HZ        = (3.990e9, 4.002e9)
HELD_US        = 30
STEP_PS        = 300
STATUS_LOSS    = 0x02
ADDR_LOCKCNT   = 4
ADDR_BAND      = 1


class Model:
    def __init__(self, auto, preset, folder):
        self.auto, self.preset, self.folder = auto, preset, folder

    def run(self, corner="tt", preset=False, **options):
        binary = self.preset if preset else self.auto
        command = [str(binary), "coldstart", str(PARAMETERS[corner])]
        for name, value in options.items():
            command += ["--" + name.replace("_", "-"), f"{value:.9g}"]
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, stdin=subprocess.DEVNULL)
        if result.returncode != 0:
            raise spicerun.SimulationError(f"model failed ({result.returncode}): {' '.join(command)}: "
                                           + result.stderr.decode(errors="replace"))
        return spicerun.figures(result.stdout.decode())


# ---------------------------------------------------------------- band data

def read_parameters(path):
    """Band curves, band grid and tap voltages of a model input file."""
    values = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if fields:
            values[fields[0]] = [float(field) for field in fields[1:-1]]
    grid = values["band_voltage"]
    bands = [values[f"band_{band:02d}"] for band in range(16)]
    return grid, bands, values["tap_voltage"]


def band_step(path):
    """Mean frequency step between neighbouring bands at the search tap, Hz."""
    grid, bands, taps = read_parameters(path)
    at_tap = [np.interp(taps[SEARCH_TAP], grid, curve) for curve in bands]
    return float(np.mean(-np.diff(at_tap)))


def shift_for(path, error, band=None):
    """Shift that leaves a band (the one nearest 4 GHz if None) at the search tap error Hz high on straight curves."""
    grid, bands, taps = read_parameters(path)
    at_tap = np.array([np.interp(taps[SEARCH_TAP], grid, curve) for curve in bands])
    if band is None:
        band = int(np.argmin(np.abs(at_tap - 4e9)))
    return 4e9 + error - at_tap[band]


# ---------------------------------------------------------------- checks

def locked_check(figures, budget=True):
    if not figures.get("sequencer"):
        return ["pll_ctrl has no calibration sequencer"]
    problems = []
    if figures.get("cal_fail"):
        problems.append("cal_fail set")
    if not figures.get("locked"):
        problems.append("not locked at the end")
    lock = figures.get("lock_us")
    if budget and (lock is None or lock > LOCK_BUDGET_US):
        problems.append(f"lock at {lock} us, budget {LOCK_BUDGET_US} us")
    return problems


def bandwidth_check(figures):
    if not figures.get("sequencer"):
        return []
    bandwidth = figures.get("bw_mhz")
    if bandwidth is None or not BANDWIDTH_MHZ[0] <= bandwidth <= BANDWIDTH_MHZ[1]:
        return [f"trimmed bandwidth {bandwidth} MHz outside {BANDWIDTH_MHZ[0]} to {BANDWIDTH_MHZ[1]} MHz"]
    return []


def pump_current(code):
    """Nominal DAC current of a code, A."""
    half = PUMP_CODES // 2
    if code < half:
        return PUMP_BASE_A + PUMP_STEP_A * code
    return PUMP_BASE_A + PUMP_STEP_A * half + 2 * PUMP_STEP_A * (code - half)


def expected_code(gain_mhz_per_v):
    """Pump code for the target current, computed as current first, and the target, A."""
    target = PUMP_TARGET_A * GAIN_TARGET / gain_mhz_per_v
    currents = np.array([pump_current(code) for code in range(PUMP_CODES)])
    return int(np.argmin(np.abs(currents - target))), target


def code_check(figures):
    """The code's current within half a step, towards the target, of the target current.

    KVCO reads the gain rounded to 1 MHz/V while the trim divides by it in
    1/16 MHz/V, so the target may lie anywhere between those of the reading
    plus and minus half a unit.
    """
    if not figures.get("sequencer"):
        return []
    measured = figures.get("kvco_measured_mhz_per_v")
    if not measured:
        return ["no measured gain"]
    low = PUMP_TARGET_A * GAIN_TARGET / (measured + GAIN_READ_UNIT / 2)
    high = PUMP_TARGET_A * GAIN_TARGET / max(measured - GAIN_READ_UNIT / 2, 1e-9)
    chosen = int(figures["code"])
    current = pump_current(chosen)
    if current < low and chosen < PUMP_CODES - 1:
        miss = low - current - (pump_current(chosen + 1) - current) / 2
    elif current > high and chosen > 0:
        miss = current - high - (current - pump_current(chosen - 1)) / 2
    else:
        miss = 0.0
    if miss > 1e-12:
        return [f"code {chosen} for {measured:.0f} MHz/V ({current * 1e6:.1f} uA for {low * 1e6:.1f} to"
                f" {high * 1e6:.1f} uA), expected {expected_code(measured)[0]}"]
    return []


def pump_tables(path):
    """Mean of the up and down tables at each measured code, as (grid, {code: [A]})."""
    if not Path(path).is_file():
        raise spicerun.SimulationError(f"{path}: no parameter set")
    values = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if fields and fields[0].startswith("pump_"):
            values[fields[0]] = [float(field) for field in fields[1:-1]]
    grid = values.get("pump_voltage")
    if not grid:
        raise spicerun.SimulationError(f"{path}: no pump_voltage")
    tables = {}
    for code in range(PUMP_CODES):
        up, down = values.get(f"pump_up_{code:02d}"), values.get(f"pump_down_{code:02d}")
        if up and down:
            tables[code] = (np.asarray(up) + np.asarray(down)) / 2
    return grid, tables


def step_check(figures, path):
    """Steps to both neighbours of the trimmed code, from the corner's pump tables at the lock point."""
    if not figures.get("sequencer"):
        return []
    if "vctrl_v" not in figures or "code" not in figures:
        return ["no code or lock voltage"]
    grid, tables = pump_tables(path)
    code, vctrl = int(figures["code"]), figures["vctrl_v"]
    problems = []
    for neighbour in (code - 1, code + 1):
        if not 0 <= neighbour < PUMP_CODES:
            continue
        if code not in tables or neighbour not in tables:
            return [f"no pump table of code {code} or {neighbour}"]
        current = float(np.interp(vctrl, grid, tables[code]))
        step = abs(float(np.interp(vctrl, grid, tables[neighbour])) - current) / current
        if step > STEP_LIMIT:
            problems.append(f"code {code} to {neighbour}: step {100 * step:.2f} % of the current")
    return problems


def gain_check(figures, tolerance=0.10):
    if not figures.get("sequencer"):
        return []
    measured, true = figures.get("kvco_measured_mhz_per_v"), figures.get("kvco_true_mhz_per_v")
    if not measured or abs(measured / true - 1) > tolerance:
        return [f"measured gain {measured} MHz/V against {true:.1f} MHz/V"]
    return []


# ---------------------------------------------------------------- cases

def cases(model):
    step = band_step(PARAMETERS["tt"])

    for corner in PARAMETERS:
        figures = model.run(corner)
        yield f"cold start at {corner}", locked_check(figures) + bandwidth_check(figures), figures

    ends = {}
    for gain in GAINS:
        figures = model.run(gain_hz_per_v=gain)
        ends[gain] = figures
        yield (f"gain {gain * 1e-6:.0f} MHz/V", locked_check(figures) + bandwidth_check(figures)
               + code_check(figures) + gain_check(figures), figures)

    # The ends of the trim range hold the largest step over the current in
    # each half of the DAC.
    problems = []
    for gain in (min(GAINS), max(GAINS)):
        problems += [f"{gain * 1e-6:.0f} MHz/V: {problem}" for problem in step_check(ends[gain], PARAMETERS["tt"])]
    yield "pump step at both ends of the trim range", problems, ends[max(GAINS)]

    for fraction in BAND_STEPS:
        figures = model.run(shift_hz=fraction * step)
        yield f"band curves shifted by {fraction:.2f} of a band step", locked_check(figures), figures

    for corner in PARAMETERS:
        for error in ON_TAP_HZ:
            figures = model.run(corner, shift_hz=shift_for(PARAMETERS[corner], error, ON_TAP_BAND))
            yield (f"band {ON_TAP_BAND} {error * 1e-6:+.0f} MHz from 4 GHz at the search tap, {corner}",
                   locked_check(figures), figures)

    for gain, error in NEAR_CASES:
        shift = shift_for(PARAMETERS["tt"], error)
        for phase in START_PHASES:
            figures = model.run(gain_hz_per_v=gain, shift_hz=shift, start_phase=phase)
            yield (f"near tap on the far tap's side, {gain * 1e-6:.0f} MHz/V, start phase {phase}/32",
                   locked_check(figures) + gain_check(figures) + bandwidth_check(figures), figures)

    for held in HELD_HZ:
        figures = model.run(preset=True, hold_hz=held, stop_us=HELD_US, no_bandwidth=1)
        problems = ["locked asserted"] if figures.get("locked_once") else []
        yield f"oscillator held at {held * 1e-9:.3f} GHz", problems, figures

    figures = model.run(preset=True, step_ps=STEP_PS, step_us=20, stop_us=30, no_bandwidth=1)
    problems = []
    if not figures.get("locked_once") or figures.get("lock_us", figures.get("lock_preset_us", 99)) > 20:
        problems.append("no lock before the step")
    if figures.get("lock_losses") or int(figures.get("status", 0)) & STATUS_LOSS or not figures.get("locked"):
        problems.append("loss of lock after the step")
    yield f"{STEP_PS} ps phase step in lock", problems, figures

    figures = model.run(preset=True, fb_stop_us=20, stop_us=25, no_bandwidth=1)
    problems = []
    if not figures.get("locked_once"):
        problems.append("no lock before fb stopped")
    if figures.get("locked") or not int(figures.get("status", 0)) & STATUS_LOSS:
        problems.append("loss of lock not flagged")
    yield "fb stopped", problems, figures

    grid, bands, _ = read_parameters(PARAMETERS["tt"])
    drop = max(curve[-1] for curve in bands) - 3.9e9
    figures = model.run(shift_hz=-drop, stop_us=60, no_bandwidth=1)
    problems = locked_check(figures)[:1] if not figures.get("sequencer") else []
    if not figures.get("cal_fail"):
        problems.append("cal_fail not set")
    if figures.get("locked_once"):
        problems.append("locked asserted")
    if figures.get("band") != 0 or figures.get("code") != RESET_CODE:
        problems.append(f"left at band {figures.get('band')} code {figures.get('code')},"
                        f" expected band 0 code {RESET_CODE}")
    yield "no band reaches 4 GHz", problems, figures

    reference = model.run(no_bandwidth=1)
    figures = model.run(reset_us=8, stop_us=60, no_bandwidth=1)
    problems = locked_check(figures, budget=False)
    if figures.get("band") != reference.get("band"):
        problems.append(f"band {figures.get('band')} after the reset, {reference.get('band')} without it")
    yield "reset in the band search", problems, figures

    figures = model.run(write_us=10, write_addr=ADDR_BAND, write_data=3, no_bandwidth=1)
    problems = locked_check(figures)
    if figures.get("band") != reference.get("band"):
        problems.append(f"band {figures.get('band')} after the write, {reference.get('band')} without it")
    yield "BAND written without override during calibration", problems, figures

    figures = model.run(write_us=10, write_addr=ADDR_LOCKCNT, write_data=64, no_bandwidth=1)
    yield "LOCKCNT written during calibration", locked_check(figures), figures


# ---------------------------------------------------------------- reset test

def reset_test(rtl, folder):
    binary = folder / "pll_ctrl_reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), str(ROOT / "tb/pll_ctrl_reset_tb.sv"),
                            str(Path(rtl) / "pll_ctrl.sv")], stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    if build.returncode != 0:
        raise spicerun.SimulationError("reset test does not compile: " + build.stdout.decode(errors="replace"))
    result = subprocess.run(["vvp", "-n", str(binary)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    text = result.stdout.decode(errors="replace")
    match = re.search(r"^reset_unknowns = (\d+)\s*$", text, re.MULTILINE)
    if not match:
        raise spicerun.SimulationError("reset test printed no count: " + text[-500:])
    return int(match.group(1))


def build_model(rtl, folder):
    result = subprocess.run(["make", "-C", str(ROOT / "model"), f"RTL_DIR={Path(rtl).resolve()}", f"BUILD={folder}",
                             "all"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise spicerun.SimulationError("model build failed:\n" + result.stdout.decode(errors="replace")[-3000:])
    return folder / "pllmodel", folder / "pllmodel_preset"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", default=os.environ.get("RTL_DIR", str(ROOT / "rtl")), help="pll_ctrl folder")
    options = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve() / "logic"
    folder.mkdir(parents=True, exist_ok=True)

    auto, preset = build_model(options.rtl, folder)
    model = Model(auto, preset, folder)

    failures = count = 0
    for name, problems, figures in cases(model):
        count += 1
        failures += bool(problems)
        verdict = "miss: " + "; ".join(problems) if problems else "pass"
        lock = figures.get("lock_us", figures.get("lock_preset_us"))
        extra = f"band {figures.get('band', -1):.0f}, code {figures.get('code', -1):.0f}"
        if lock is not None:
            extra += f", lock {lock:.2f} us"
        if "bw_mhz" in figures:
            extra += f", bandwidth {figures['bw_mhz']:.2f} MHz"
        if "kvco_measured_mhz_per_v" in figures:
            extra += (f", gain {figures['kvco_measured_mhz_per_v']:.0f} measured,"
                      f" {figures['kvco_true_mhz_per_v']:.0f} MHz/V true")
        print(f"# case {count:2d} {name}: {verdict} ({extra})")

    spicerun.emit("failures", failures)
    spicerun.emit("cases", count)
    spicerun.emit("reset_unknowns", reset_test(options.rtl, folder))


if __name__ == "__main__":
    main()
