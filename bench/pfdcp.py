# ============================================================================
# pfdcp.py        detector, pump, loop filter and tap string bench
# ============================================================================

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402

# ---------------------------------------------------------------- settings

REF_MHZ         = 125.0
FB_FORCE_MHZ    = 120.0     # feedback during calibration, far from lock
EDGE_PS         = 30
VCTRL_V         = 0.9
IREF_UA         = 25.0
CODES           = {"low": 0, "mid": 29, "high": 63}
MATCH_LOW_V     = 0.45
MATCH_HIGH_V    = 1.35
VREG_V          = 1.40
OFFSET_RUNS     = 4
OFFSET_STEP_PS  = 20.0
SETTLE_CYCLES   = 2
CHARGE_CYCLES   = 3
STOP_CYCLES     = 4
CHECK_CYCLES    = 3
FORCE_US        = 1.0
FORCE_WINDOW_NS = 20
STOP_TMAX_PS    = 50        # win's level only, see pfdcp_loop.spice
STOP_CHGTOL     = 1e-16
MAX_RUNS        = 2         # ngspice processes of the bench at once

PERIOD_NS = 1e3 / REF_MHZ
START_NS  = 1.0


class MeasureError(ValueError):
    pass


# ---------------------------------------------------------------- sweep file

def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_sweep(path, names):
    """Sweep values and named vectors of a DC wrdata file with one scale column."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: {len(lines)} lines, a header and two rows needed")

    header = [word.lower() for word in lines[0].split()]
    if not header or any(is_number(word) for word in header):
        raise MeasureError(f"{path}: first line is not a vector-name header")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, header names {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: sweep does not increase")
    return data[:, 0], {name: data[:, header.index(name.lower())] for name in names}


# ---------------------------------------------------------------- pump matching

def mismatch_pct(up, dn):
    """|up - dn| over their mean, in percent, for currents of the same sign."""
    up, dn = np.asarray(up, dtype=float), np.asarray(dn, dtype=float)
    if up.shape != dn.shape or up.size == 0:
        raise MeasureError("up and down currents differ in length or are empty")
    if np.any(up <= 0) or np.any(dn <= 0):
        raise MeasureError("a pump current is zero or has the wrong sign")
    return 200 * np.abs(up - dn) / (up + dn)


def worst_mismatch(curves, low=MATCH_LOW_V, high=MATCH_HIGH_V):
    """Largest mismatch over codes and over vctrl from low to high.

    curves maps a code to (volts, up, dn). Returns the mismatch in percent,
    the code and the voltage where it occurs, and each code's own worst.
    """
    if not curves:
        raise MeasureError("no pump curves")
    worst, each = None, {}
    for code, (volts, up, dn) in curves.items():
        volts = np.asarray(volts, dtype=float)
        inside = (volts >= low - 1e-9) & (volts <= high + 1e-9)
        if volts.size == 0 or volts.min() > low + 1e-9 or volts.max() < high - 1e-9:
            raise MeasureError(f"code {code}: sweep does not span {low} to {high} V")
        values = mismatch_pct(np.asarray(up)[inside], np.asarray(dn)[inside])
        index = int(np.argmax(values))
        each[code] = float(values[index])
        if worst is None or values[index] > worst[0]:
            worst = (float(values[index]), code, float(volts[inside][index]))
    return worst[0], worst[1], worst[2], each


def value_at(volts, values, target, tolerance=1e-3):
    """The value at the sweep point on target, which must be in the sweep."""
    volts = np.asarray(volts, dtype=float)
    index = int(np.argmin(np.abs(volts - target)))
    if abs(volts[index] - target) > tolerance:
        raise MeasureError(f"no sweep point within {tolerance} V of {target} V")
    return float(np.asarray(values)[index])


# ---------------------------------------------------------------- detector timing

def reset_pulse(found):
    """Time for which up and dn are both high in the last detector cycle."""
    needed = ("uprise", "dnrise", "upfall", "dnfall")
    missing = [name for name in needed if name not in found]
    if missing:
        raise MeasureError("no measure " + ", ".join(missing))
    rise = max(found["uprise"], found["dnrise"])
    fall = min(found["upfall"], found["dnfall"])
    if fall <= rise:
        raise MeasureError("up and dn never overlap in the last cycle")
    return fall - rise


def next_offset(points):
    """Secant step towards zero net charge from (offset, charge) points, within a bracket once there is one."""
    if len(points) == 1:
        offset, charge = points[0]
        return offset + (OFFSET_STEP_PS if charge < 0 else -OFFSET_STEP_PS)
    (x0, q0), (x1, q1) = measure.nearest_pair(points)
    if q1 == q0:
        return None
    return x0 - q0 * (x1 - x0) / (q1 - q0)


def nearest_tap(volts):
    return min(range(8), key=lambda k: (abs(0.40 + k / 7 - volts), -k))


# ---------------------------------------------------------------- runs

def pump_curve(code):
    name = f"pump{code}"
    _, folder, seconds = spicerun.plain("pfdcp_pump", name, {"code": code, "iref": f"{IREF_UA}u"})
    volts, vectors = read_sweep(folder / "pump.txt", ["up_ua", "dn_ua"])
    return (volts, vectors["up_ua"], vectors["dn_ua"]), seconds


def loop_run(name, offset_ps, stop=False):
    period = PERIOD_NS
    if stop:
        end = START_NS + (2 + STOP_CYCLES) * period
        fb_stop = START_NS + 1.25 * period      # inside fb's high phase, so no extra edge
    else:
        end = START_NS + (SETTLE_CYCLES + CHARGE_CYCLES) * period
        fb_stop = 10 * end
    values = {
        "iref": f"{IREF_UA}u", "code": CODES["mid"], "vstart": VCTRL_V,
        "offset": f"{offset_ps:.6g}p", "fb_stop": f"{fb_stop:.6g}n",
        "period": f"{period:.6g}n", "edge": f"{EDGE_PS}p", "tstop": f"{end:.6g}n",
        "window_start": f"{START_NS + SETTLE_CYCLES * period:.6g}n",
        "last_start": f"{end - CHECK_CYCLES * period:.6g}n",
    }
    if stop:
        values.update({"tmax": f"{STOP_TMAX_PS}p", "chgtol": STOP_CHGTOL})
    found, _, seconds = spicerun.plain("pfdcp_loop", name, values, stdcells=True)
    return found, seconds


def lock_offset():
    """Secant search for the fb delay that nets no charge a cycle."""
    points, seconds, aligned, offset = [], 0.0, None, 0.0
    for step in range(OFFSET_RUNS):
        found, cpu = loop_run(f"offset{step}", offset)
        seconds += cpu
        aligned = aligned or found
        points.append((offset, found["charge"] / CHARGE_CYCLES))
        following = next_offset(points)
        if following is None:
            break
        done = abs(following - offset) < 0.2
        offset = following
        if done:
            break
    return offset, aligned, seconds


def tap_run(tap):
    found, _, seconds = spicerun.plain("pfdcp_tap", "tap", {"tap": tap, "vreg": VREG_V}, stdcells=True)
    return found, seconds


def force_run(tap):
    values = {"tap": tap, "code": CODES["mid"], "vstart": VCTRL_V, "vreg": VREG_V,
              "ref_period": f"{PERIOD_NS:.6g}n", "fb_period": f"{1e3 / FB_FORCE_MHZ:.6g}n",
              "edge": f"{EDGE_PS}p", "settle": f"{FORCE_US}u", "window": f"{FORCE_WINDOW_NS}n"}
    found, _, seconds = spicerun.plain("pfdcp_force", "force", values, stdcells=True)
    return found, seconds


# The offset search is one chain of runs, and the force run is the longest
# single run, so each takes a lane while the pump, stopped-feedback and tap
# runs fill in behind them. Every ngspice run holds one of MAX_RUNS slots.

def run_all(tap):
    """Every run of the bench, MAX_RUNS at a time, longest lanes first."""
    jobs = {
        "offset": (lock_offset, ()),
        "force": (force_run, (tap,)),
        **{f"pump{code}": (pump_curve, (code,)) for code in CODES.values()},
        "stopped": (loop_run, ("stopped", 0.0, True)),
        "tap": (tap_run, (tap,)),
    }
    with ThreadPoolExecutor(max_workers=MAX_RUNS) as pool:
        futures = {name: pool.submit(job, *arguments) for name, (job, arguments) in jobs.items()}
        try:
            return {name: future.result() for name, future in futures.items()}
        except BaseException:
            for future in futures.values():
                future.cancel()
            raise


def main():
    where = spicerun.corner()
    half = where["vdd"] / 2
    tap = nearest_tap(VCTRL_V)
    spicerun.run = spicerun.Slots(MAX_RUNS, spicerun.run).run
    results = run_all(tap)
    cpu = sum(result[-1] for result in results.values())
    for name, result in results.items():
        print(f"# {name}: {result[-1]:.1f} s of CPU")

    # pump currents
    curves = {code: results[f"pump{code}"][0] for code in CODES.values()}
    worst, worst_code, worst_volts, each = worst_mismatch(curves)
    for code in CODES.values():
        volts, up, dn = curves[code]
        spicerun.emit(f"cp_code{code}_up_ua", value_at(volts, up, VCTRL_V))
        spicerun.emit(f"cp_code{code}_dn_ua", value_at(volts, dn, VCTRL_V))
        spicerun.emit(f"cp_mismatch_code{code}_pct", each[code])
    volts, up, dn = curves[CODES["mid"]]
    up, dn = value_at(volts, up, VCTRL_V), value_at(volts, dn, VCTRL_V)
    spicerun.emit("cp_up_ua", up)
    spicerun.emit("cp_dn_ua", dn)
    spicerun.emit("cp_mismatch_pct", 200 * (up - dn) / (up + dn))
    spicerun.emit("cp_mismatch_max_pct", worst)
    spicerun.emit("cp_mismatch_worst_code", worst_code)
    spicerun.emit("cp_mismatch_worst_v", worst_volts)
    for code in (CODES["low"], CODES["high"]):
        volts, up_code, dn_code = curves[code]
        spicerun.emit(f"cp_code{code}_ua", (value_at(volts, up_code, VCTRL_V) + value_at(volts, dn_code, VCTRL_V)) / 2)

    # lock offset, reset pulse and win
    offset, aligned, _ = results["offset"]
    spicerun.emit("pfd_reset_ps", reset_pulse(aligned) * 1e12)
    spicerun.emit("win_lock", int(aligned["winmax"] > half))
    spicerun.emit("pfdcp_supply_ua", -aligned["supply"] * 1e6)
    spicerun.emit("lock_offset_ps", offset)
    spicerun.emit("lock_offset_abs_ps", abs(offset))

    found, _ = results["stopped"]
    spicerun.emit("win_stopped", int(found["winmin"] > half))

    # forced control voltage
    found, _ = results["tap"]
    tap_v = found[f"tap_v{tap}"]
    spicerun.emit("vtap_string_ua", found["string_ua"])

    found, _ = results["force"]
    bias_ua = found["irefcp"] * 1e6
    spicerun.emit("force_tap", tap)
    spicerun.emit("force_tap_v", tap_v)
    spicerun.emit("force_error_mv", 1e3 * max(abs(found["vhigh"] - tap_v), abs(found["vlow"] - tap_v)))
    spicerun.emit("force_iref_ua", bias_ua)
    spicerun.emit("force_bias_block", int(0.5 * IREF_UA < bias_ua < 2 * IREF_UA))
    spicerun.emit("cpu_s", cpu)
    if not 0.5 * IREF_UA < bias_ua < 2 * IREF_UA:
        raise MeasureError(f"the bias block gives {bias_ua:.3g} uA to the pump, not about {IREF_UA} uA")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, MeasureError, KeyError) as error:
        print(f"pfdcp: {error}", file=sys.stderr)
        sys.exit(1)
