#!/usr/bin/env python3
# ============================================================================
# loop.py        closed loop with the logic in d_cosim
# ============================================================================

import argparse
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import model
import probe_top
import spicerun
import vco

ROOT = spicerun.ROOT

REF_PERIOD   = 8e-9
REF_EDGE     = 50e-12
START_LEAD   = 0.6e-9     # feedback ahead of the reference at the first edge
PROBE_STOP   = 26e-9
PROBE_COPY   = 2.5e-9     # earliest start of ref's copy of fb
KICK         = 0.01       # differential tank kick, V
SAVED        = ("v(ref) v(fb) v(clk_p) v(clk_n) i(vdd) v(vdd) v(vctrl) v(xpll.xlpf.mid) v(locked) v(win) "
                "i(v.xpll.vcheck_cp) v(armed)").split()
ARMED        = 0.2        # level of the armed node at which the copy starts, as in the deck
STEP         = 10e-12
SETTLE_STEP  = 20e-12     # .tran step
SETTLE_LIMIT = 200e-12    # largest time step between the guided windows around the reference edges
CHECK_CYCLES = 10
CHECK_LEAD   = 0.25e-9    # feedback ahead of the reference in the transistor check
PROBE_REUSE  = 0.04       # V
DEAD_BAND    = 20e-12     # least phase error whose correction is judged
RATIO        = 32

# d_cosim cannot take back a time step that ngspice rejects, so Icarus may see
# time run back by a few fs. Such runs go on, and the count is printed.
REVERSAL     = r"time reversal \([^)]*\) in Icarus Shim VPI"

START_PHASE  = RATIO / 4 - 0.5  # oscillator cycles before fb's first rising edge
FB_OFFSET    = 0.0        # output cycles from a multiple of RATIO to fb's rising edge, as Bfb is written
EDGE_AGREE   = 10e-12     # largest gap between an fb edge read from the phase and from fb's waveform
SETTLE_SAVED = ["v(ref)", "v(fb)", "i(vdd)", "v(vdd)", "v(vctrl)", "v(locked)"]
PHASE        = "v(xpll.phase)"
MAX_RUNS     = 3          # ngspice processes of the bench at once
SETTLED_STEP = 10e-12     # long oscillator run; only ratios within it are read
SETTLED_STOP = 1.2e-6
SETTLED_TAIL = 200e-9     # last stretch of the long run, taken as settled
SETTLED_BAND = 0.5e6 / 4e9  # largest change across it, the vco_settle band

# ---------------------------------------------------------------- settling run's stop
# After the phase step the filter zero's closed-loop pole leaves a tail of
# about the start error times 1 / (2 pi bandwidth R C1), decaying with R C1.
# The stop puts that tail's drift across the settling test's window at
# DRIFT_AIM, taking the specification's lowest bandwidth for the largest tail.
# A run that ends unsettled is run again, longer, up to SETTLE_RUNS runs and
# STOP_CAP of simulated time; the bench then fails.

BANDWIDTH_LEAST = 3e6     # Hz
DRIFT_AIM       = 1.25e-12
STOP_LEAST      = 1e-6
STOP_CAP        = 4e-6
SETTLE_RUNS     = 2

# ---------------------------------------------------------------- run slots
# The model's block runs, the settling run and the transistor check go on
# side by side. Every ngspice run of the bench, the block runs included,
# takes one of MAX_RUNS slots, so the bench never holds more cores. The
# settling run's chain is the longest, so its runs take a free slot first.

URGENT = ("oscillator_settled", "point", "vco_check", "settle")

# The chain up to the end of the settling run also keeps the normal
# priority against every other bench (spicerun.priority_runs).
CRITICAL = ("supply", "oscillator_settled", "point", "probe_bench", "vco_check", "lpf", "settle")


class Stages:
    """Wall time from the start and the bench's CPU so far, printed as each stage ends."""

    def __init__(self):
        self.start = time.monotonic()

    def mark(self, name, seconds):
        print(f"# stage {name}: ends at {time.monotonic() - self.start:.0f} s, {seconds:.0f} s of CPU so far")
        sys.stdout.flush()


def children_cpu():
    """CPU seconds of every finished child process: ngspice, iverilog and the model build."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime

# ---------------------------------------------------------------- logic build

def build_logic(folder, band):
    """Compile pll_ctrl for d_cosim, closed at the preset band from reset, with no cold start."""
    target = folder / "pll_ctrl_cosim.vvp"
    command = ["iverilog", "-g2012", f"-Ppll_ctrl_cosim.BAND_PRESET={band}", "-Ppll_ctrl_cosim.AUTO_CAL=0",
               "-o", str(target),
               str(ROOT / "rtl/pll_ctrl_cosim.sv"), str(ROOT / "rtl/pll_ctrl.sv")]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise spicerun.SimulationError("iverilog failed: " + result.stdout.decode(errors="replace"))
    return target


# ---------------------------------------------------------------- decks
# bench/loop.spice holds the whole transistor loop and bench/loop_settle.spice
# the settling run, both around bench/loop_logic.inc.

def band_bits(band):
    return {f"band{bit}": (band >> bit) & 1 for bit in range(4)}


def run_deck(deck_name, name, logic, values):
    """One loop run in a folder of its own, with the compiled logic beside the deck."""
    folder = spicerun.run_folder(name)
    shutil.copyfile(logic, folder / logic.name)
    extra = [probe_top.write(folder / "pll_probed.spice")] if deck_name == "loop" else []
    return spicerun.plain(deck_name, name, values, stdcells=True, extra=extra,
                          tolerated=[REVERSAL])


def whole_loop(name, logic, band, vlock, tank_cm, stop, copy_from, ref_delay=0.0, copy_until=None):
    """The whole transistor loop: a probe with no ref_delay, else a run from lock.

    The reference copies fb from fb's first low phase after copy_from,
    because the dividers' start-up edge reaches only the up flip-flop and
    would pump vctrl for a whole cycle. Given copy_until, the copy hands over
    to the pulse train there.
    """
    values = band_bits(band) | {"vlock": f"{vlock:.5f}", "tank_cm": f"{tank_cm:.4f}", "kick": KICK,
                                "copy_from": f"{copy_from:.7g}", "step": f"{STEP:.6g}", "max_step": f"{STEP:.6g}",
                                "stop": f"{stop:.7g}",
                                "ref_delay": f"{ref_delay:.7g}",
                                "copy_until": 1 if copy_until is None else f"{copy_until:.7g}"}
    return run_deck("loop", name, logic, values)


def settling_run(logic, band, vlock, curve, c_ctrl, i_ctrl, ref_delay, stop):
    """The settling run, with the fitted oscillator and ideal dividers.

    The phase starts START_PHASE cycles before fb rises. Half a cycle short of
    a quarter feedback period keeps fbq off the bridges' threshold at the
    operating point, where it would toggle the logic on every iteration.
    """
    values = band_bits(band) | {"vlock": f"{vlock:.5f}", "ref_delay": f"{ref_delay:.7g}",
                                "step": f"{SETTLE_STEP:.6g}", "max_step": f"{SETTLE_LIMIT:.6g}",
                                "stop": f"{stop:.7g}",
                                "c_ctrl": f"{c_ctrl:.4g}", "i_ctrl": f"{i_ctrl:.4g}",
                                "start": f"{-START_PHASE}"}
    for index, (volts, ghz) in enumerate(curve):
        values[f"v{index}"] = f"{volts:.6f}"
        values[f"f{index}"] = f"{ghz * 1e9:.7g}"
    return run_deck("loop_settle", "settle", logic, values)


def oscillator_point(band, vlock):
    """The tank's common mode, the control node's capacitance at both ends of the range and the point run's rows."""
    rows, capacitance, seconds = vco.control_capacitance(band, vlock)
    _, whole = vco.plateau_cycles(rows)
    tank_cm = sum((row[1] + row[2]) / 2 for row in whole) / len(whole)
    return tank_cm, capacitance, rows


def control_capacitance(capacitance, vlock):
    """Capacitance at vctrl, interpolated at vlock between the two ends of the range."""
    (v_low, c_low), (v_high, c_high) = sorted(capacitance.items())
    return c_low + (c_high - c_low) * (vlock - v_low) / (v_high - v_low)


def oscillator_values(band, vlock):
    return vco.band_bits(band) | {"lock_v": f"{vlock:.5f}", "step": f"{SETTLED_STEP:.6g}", "stop": f"{SETTLED_STOP:.6g}"}


def oscillator_settled(band, vlock):
    """Time and output of the oscillator at vlock out to SETTLED_STOP, with the bias and regulator started with it."""
    _, folder, seconds = spicerun.plain("loop_oscillator", "oscillator_settled", oscillator_values(band, vlock))
    data = measure.read_wrdata(folder / "oscillator.txt", ["out"], min_rows=3)
    return data["time"], data["out"], seconds


def settled_shift(time, out, early, tail=SETTLED_TAIL):
    """Frequency over the last tail of the run against that over the early window, and the change across the tail.

    The change compares the tail's two halves, as a share of the frequency.
    """
    edges = measure.crossings(time, out, 0.0)

    def frequency(start, stop):
        window = edges[(edges >= start) & (edges <= stop)]
        if len(window) < 3:
            raise measure.WaveformError(f"{len(window)} output cycles from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
        return (len(window) - 1) / (window[-1] - window[0])

    end = time[-1]
    if early[1] > end - tail or not 0 <= early[0] < early[1]:
        raise measure.WaveformError(f"early window {early} does not lie ahead of the last {tail * 1e9:.0f} ns")
    late = frequency(end - tail, end)
    change = frequency(end - tail / 2, end) / frequency(end - tail, end - tail / 2) - 1
    return late / frequency(*early), change


def require_settled_oscillator(change, band=SETTLED_BAND):
    """Raise unless the long run's frequency held within band across its tail, so the fit is taken after settling."""
    if not abs(change) <= band:
        raise spicerun.SimulationError(f"oscillator still moving by {change * 1e2:+.4f} % across the last "
                                       f"{SETTLED_TAIL * 1e9:.0f} ns of its {SETTLED_STOP * 1e6:g} us run")


def control_current(band, vlock):
    """DC current into ctrl from the vco bench's lock check, over 200 whole cycles after the varactor's gate bias has settled."""
    _, folder, seconds = spicerun.plain("vco_check", "vco_check", {"lock_v": f"{vlock:.4f}", **vco.band_bits(band)})
    return -vco.cycle_mean(vco.read(folder / "check.txt", 3), 3, *vco.CTRL_WINDOW), seconds


# ---------------------------------------------------------------- runs

def probe(logic, vdd, band, vlock, tank_cm, name):
    """Regular fb edges, the oscillator's frequency with the loop held, and the copy's start.

    The reference is a copy of fb, so the detector gives only reset pulses
    and vctrl holds near vlock while the oscillator settles. The copy starts
    at fb's first low phase after PROBE_COPY, where the deck's armed node
    rises. The frequency comes from the output over the last whole feedback
    period, with the mean vctrl over the same period.
    """
    _, folder, seconds = whole_loop(name, logic, band, vlock, tank_cm, PROBE_STOP, PROBE_COPY)
    data = measure.read_wrdata(folder / "loop.txt", SAVED, min_rows=3)
    if np.max(data["v(win)"]) > vdd / 2:
        raise spicerun.SimulationError(f"{name}: win rose, so the detector saw an unmatched edge")
    edges = regular_edges(data, vdd, name)
    ghz, volts = held_frequency(data, edges[-2], edges[-1])
    return edges, ghz, volts, PROBE_COPY, seconds


def regular_edges(data, vdd, name):
    """fb's rising edges from the copy's start on."""
    time = data["time"]
    armed = measure.crossings(time, data["v(armed)"], ARMED)
    if len(armed) == 0:
        raise spicerun.SimulationError(f"{name}: fb had no low phase after {PROBE_COPY * 1e9:.1f} ns")
    edges = measure.crossings(time, data["v(fb)"], vdd / 2)
    edges = edges[edges > armed[0]]
    if len(edges) < 3:
        raise spicerun.SimulationError(f"{name}: {len(edges)} regular feedback edges; "
                                       "the oscillator or divider did not start")
    return edges


def held_frequency(data, start, stop):
    """Output frequency in GHz over the whole cycles from start to stop, and the mean vctrl there."""
    time = data["time"]
    out = measure.crossings(time, data["v(clk_p)"] - data["v(clk_n)"], 0.0)
    window = out[(out >= start) & (out <= stop)]
    ghz = (len(window) - 1) / (window[-1] - window[0]) / 1e9
    return ghz, measure.window_mean(time, data["v(vctrl)"], window[0], window[-1])


def check_run(logic, band, vlock, tank_cm, fb_edges, copy_from):
    """Ten reference cycles of the whole transistor loop, started in lock.

    The reference copies fb until fb's second regular edge, then runs free
    from CHECK_LEAD after it. Returns the waveforms, the end of the copy and
    the CPU seconds.
    """
    ref_delay = fb_edges[1] + CHECK_LEAD - REF_EDGE / 2
    copy_until = fb_edges[0] + 0.75 * REF_PERIOD
    stop = ref_delay + (CHECK_CYCLES + 0.5) * REF_PERIOD
    _, folder, seconds = whole_loop("check", logic, band, vlock, tank_cm, stop, copy_from, ref_delay, copy_until)
    return measure.read_wrdata(folder / "loop.txt", SAVED, min_rows=3), copy_until, seconds


def check_figures(data, copy_until, vdd, dead_band):
    """Output cycles in every feedback period, the sign of each correction judged, the power and the phase errors."""
    time = data["time"]
    ref_edges = measure.crossings(time, data["v(ref)"], vdd / 2)
    ref_edges = ref_edges[ref_edges > copy_until]
    fb_edges = measure.crossings(time, data["v(fb)"], vdd / 2)
    out_edges = measure.crossings(time, data["v(clk_p)"] - data["v(clk_n)"], 0.0)
    counts = measure.divide_counts(fb_edges[fb_edges > ref_edges[0] - REF_PERIOD / 2], out_edges)
    edge_times, errors = measure.phase_errors(ref_edges, fb_edges, ref_edges[0] - REF_PERIOD / 2, time[-1])
    # The pump's charge is read at its output, since vctrl and C1 share it
    # through R with a time constant of two reference cycles.
    signs = measure.correction_signs(edge_times, errors, time, data["i(v.xpll.vcheck_cp)"],
                                     before=0.5e-9, after=REF_PERIOD - 0.5e-9, least=dead_band)

    stop_time, start_time = time[-1], time[-1] - 4 * REF_PERIOD
    power = measure.window_mean(time, data["v(vdd)"] * -data["i(vdd)"], start_time, stop_time)
    return counts, signs, power, errors


def whole_run(logic, vdd, band, vlock, tank_cm, fb_edges, copy_from, stop, cpu):
    """The whole transistor loop from lock with the phase step of the settling run.

    The reference copies fb until its second regular edge and then runs
    START_LEAD behind fb, so the loop starts with the oscillator settled.
    """
    ref_delay = fb_edges[1] + START_LEAD - REF_EDGE / 2
    copy_until = fb_edges[0] + 0.75 * REF_PERIOD
    _, folder, seconds = whole_loop("whole", logic, band, vlock, tank_cm, stop, copy_from, ref_delay, copy_until)
    figures = measure.measure_file(folder / "loop.txt")
    data = measure.read_wrdata(folder / "loop.txt", ["v(locked)", "v(vctrl)"], min_rows=3)
    print("# whole transistor loop: every block on transistors, logic in d_cosim")
    for name, value in figures.scalars().items():
        spicerun.emit(name, value)
    spicerun.emit("vctrl_final_v", data["v(vctrl)"][-1])
    spicerun.emit("locked", int(data["v(locked)"][-1] > vdd / 2))
    spicerun.emit("cpu_s", cpu + seconds)


# ---------------------------------------------------------------- settling run figures
# The fitted oscillator's phase is an integral of its frequency and stays
# smooth at any time step, while fb is a steep tanh of it that a long step
# samples coarsely. Each fb edge is therefore the instant the phase passes
# its edge, and fb's own waveform only confirms the edge offset.

def read_settle(folder):
    """The settling run's record, with the phase from phase.txt on the same time points."""
    data = measure.read_wrdata(folder / "loop.txt", SETTLE_SAVED, min_rows=3)
    phase = measure.read_wrdata(folder / "phase.txt", [PHASE], min_rows=3)
    if not np.array_equal(phase["time"], data["time"]):
        raise measure.WaveformError(f"{folder}: phase.txt and loop.txt differ in their time points")
    return data | {PHASE: phase[PHASE]}


def phase_edges(time, phase, ratio=RATIO, offset=FB_OFFSET):
    """Times at which the phase passes offset plus each multiple of ratio, interpolated."""
    time = np.asarray(time, dtype=float)
    phase = np.asarray(phase, dtype=float)
    stalled = np.flatnonzero(np.diff(phase) <= 0)
    if len(stalled):
        raise measure.WaveformError(f"oscillator phase does not advance at {time[stalled[0]] * 1e9:.3f} ns")
    first = np.ceil((phase[0] - offset) / ratio)
    last = np.floor((phase[-1] - offset) / ratio)
    return np.interp(offset + ratio * np.arange(first, last + 1), phase, time)


def settle_figures(data, vdd, cycles=measure.CYCLES):
    """Settling-run figures over the last cycles, with fb's edges read from the phase.

    Returns the figures and the largest gap between the phase-read edges
    and fb's waveform crossings, which must stay within EDGE_AGREE.
    """
    missing = [name for name in ["time", PHASE] + SETTLE_SAVED if name not in data]
    if missing:
        raise measure.WaveformError("settling record lacks " + ", ".join(missing))
    time, phase = data["time"], data[PHASE]

    # edges
    ref_edges = measure.crossings(time, data["v(ref)"], vdd / 2)
    fb_edges = phase_edges(time, phase)
    waveform = measure.crossings(time, data["v(fb)"], vdd / 2)
    if len(waveform) != len(fb_edges):
        raise measure.WaveformError(f"{len(fb_edges)} fb edges in the phase, {len(waveform)} on fb")
    gap = float(np.max(np.abs(fb_edges - waveform))) if len(fb_edges) else 0.0
    if gap > EDGE_AGREE:
        raise measure.WaveformError(f"fb's edges lie up to {gap * 1e12:.1f} ps from the phase's, "
                                    "so the deck's edge offset or ratio differs from the bench's")

    # phase error at each reference edge
    edge_times, errors, start, stop = measure.lock_window(ref_edges, fb_edges, time[0], time[-1], cycles)

    # output frequency from the phase advance over the window
    f_out = (np.interp(stop, time, phase) - np.interp(start, time, phase)) / (stop - start)
    power = measure.window_mean(time, data["v(vdd)"] * -data["i(vdd)"], start, stop)
    figures = measure.window_figures(edge_times, errors, f_out, power, cycles=cycles)
    return figures, gap


def settle_stop(lead, tau, cycles=measure.CYCLES):
    """First stop of the settling run for a start error lead (either sign) and the filter zero's R C1 of tau."""
    if not (np.isfinite(lead) and np.isfinite(tau) and tau > 0):
        raise ValueError(f"no settling stop for a start error of {lead} s and a zero of {tau} s")
    window = (cycles - 1) * REF_PERIOD
    tail = abs(lead) / (2 * np.pi * BANDWIDTH_LEAST * tau)
    drift = tail * window / tau
    stop = window / 2 + tau * np.log(drift / DRIFT_AIM) if drift > DRIFT_AIM else 0.0
    return float(min(max(stop, STOP_LEAST), STOP_CAP))


def next_stop(settling, stop, runs, tau):
    """Stop of the next settling run, or None once settled or when the cap or the run count is reached.

    The tail left at the last stop drifted by settling.drift_ps, and the run
    is lengthened by the zero's time to bring that to DRIFT_AIM, or by at
    least tau ln 2 where the spread and not the drift failed.
    """
    if not (np.isfinite(settling.drift_ps) and np.isfinite(tau) and tau > 0):
        raise ValueError(f"no next stop from a drift of {settling.drift_ps} ps and a zero of {tau} s")
    if settling.settled or runs >= SETTLE_RUNS or stop >= STOP_CAP:
        return None
    ratio = max(abs(settling.drift_ps) * 1e-12 / DRIFT_AIM, 2.0)
    return float(min(stop + tau * np.log(ratio), STOP_CAP))


def require_settled(settling, stop, runs):
    """Raise unless the settling run ended settled, so that no unsettled figure is printed."""
    if not settling.settled:
        raise spicerun.SimulationError(
            f"settling run unsettled after {runs} runs, the last to {stop * 1e6:.3f} us: "
            f"spread {settling.spread_ps:.2f} ps of {settling.band_ps:g}, drift {settling.drift_ps:+.2f} ps "
            f"of {settling.drift_limit_ps:g}; no settling figure is printed")


def calibration_band(start, supply, curves, scale=1.0, tries=6):
    """The band that the calibration keeps at this corner.

    The calibration forces vctrl to the search tap and keeps the band whose
    frequency there is nearest 4.0 GHz, after comparing the neighbour. Band
    code 0 is the highest band, so a higher code lowers the frequency. The
    vco bench's curves, kept in curves, are scaled to the whole loop.
    """
    seconds = 0.0

    def at_tap(band):
        nonlocal seconds
        if band not in curves:
            curves[band], spent = vco.band_curve(band, supply)
            seconds += spent
        return vco.interpolate(curves[band], vco.TAP_V) * scale - vco.TARGET_GHZ

    band = start
    step = 1 if at_tap(band) > 0 else -1
    for _ in range(tries):
        neighbour = band + step
        if not 0 <= neighbour <= 15:
            break
        if at_tap(neighbour) * at_tap(band) <= 0:
            band = min(band, neighbour, key=lambda code: abs(at_tap(code)))
            curve = [(volts, ghz * scale) for volts, ghz in curves[band]]
            if not curve[0][1] <= vco.TARGET_GHZ <= curve[-1][1]:
                raise spicerun.SimulationError(f"band {band} does not hold {vco.TARGET_GHZ} GHz over the control range")
            return band, curve, seconds
        band = neighbour
    raise spicerun.SimulationError(f"no band within {tries} of band {start} brackets {vco.TARGET_GHZ} GHz at the search tap")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", type=int, required=True, help="band code the search starts from")
    parser.add_argument("--lead", type=float, default=START_LEAD,
                        help="feedback ahead of the reference at the settling run's first edge, s (negative: behind)")
    parser.add_argument("--stop", type=float, help="first stop of the settling run, s, in place of the rule's")
    parser.add_argument("--whole", type=float, help="run the whole transistor loop for this long, s, "
                        "in place of the settling run and the check")
    options = parser.parse_args()
    if options.lead == 0:
        parser.error("--lead must be nonzero, since the model comparison is a share of the start error")

    where = spicerun.corner()
    vdd = where["vdd"]
    stages = Stages()
    spicerun.run = spicerun.Slots(MAX_RUNS, spicerun.run, URGENT).run

    # ---------------------------------------------------------------- oscillator fit
    # The vco bench stands in for the divider and buffer inputs, so its
    # curves are scaled to the frequency of the whole transistor loop, held
    # at the bench's lock voltage by a probe run, before the band is chosen.
    supply, _ = vco.standin_supply()
    curves = {}

    # The search walks down from --band at every corner, so its first three
    # sweeps run side by side. The model's block runs use them too.
    first = [band for band in range(options.band - 2, options.band + 1) if 0 <= band <= 15]
    spicerun.priority_runs.update(CRITICAL + tuple(f"band{band:02d}" for band in first))
    with ThreadPoolExecutor(max_workers=len(first)) as pool:
        sweeps = {band: pool.submit(vco.band_curve, band, supply) for band in first}
        curves.update({band: job.result()[0] for band, job in sweeps.items()})
    bench_band, bench_curve, _ = calibration_band(options.band, supply, curves)
    bench_lock = vco.lock_voltage(bench_curve)

    # The varactor's gate bias, the bias and the regulator move the
    # frequency for about a microsecond after start-up, past the sweeps'
    # plateau and the probe. A long run at the bench's lock voltage, beside
    # the point run and the probe, shifts the fit to its settled frequency.
    settled_pool = ThreadPoolExecutor(max_workers=1)
    settled_job = settled_pool.submit(oscillator_settled, bench_band, bench_lock)
    tank_cm, capacitance, rows = oscillator_point(bench_band, bench_lock)
    bench_point = (bench_band, bench_lock, rows, capacitance)
    folder = spicerun.run_folder("logic")
    logic = build_logic(folder, bench_band)
    stages.mark("calibration", children_cpu())

    # The varactor's DC current is measured at the bench's lock voltage
    # beside the probe, and stands for vlock too. The probe's scale and the
    # settled shift move vlock by about 0.1 V in the same band, and the
    # point run's capacitances are interpolated there.
    with ThreadPoolExecutor(max_workers=1) as pool:
        current_job = pool.submit(control_current, bench_band, bench_lock)
        bench_edges, probe_ghz, probe_v, _, _ = probe(logic, vdd, bench_band, bench_lock, tank_cm, "probe_bench")
        stages.mark("probe_bench", children_cpu())
        i_ctrl, _ = current_job.result()
        stages.mark("vco_check", children_cpu())
    time_points, out, _ = settled_job.result()
    settled_pool.shutdown()
    shift, creep = settled_shift(time_points, out, (bench_edges[-2], bench_edges[-1]))
    scale = probe_ghz / vco.interpolate(bench_curve, probe_v) * shift
    stages.mark("oscillator_settled", children_cpu())
    spicerun.emit("settled_shift_pct", (shift - 1) * 1e2)
    spicerun.emit("settled_creep_pct", abs(creep) * 1e2)
    require_settled_oscillator(creep)

    band, curve, _ = calibration_band(bench_band, supply, curves, scale)
    vlock = vco.lock_voltage(curve)
    if band != bench_band:
        logic = build_logic(folder, band)
        with ThreadPoolExecutor(max_workers=1) as pool:
            current_job = pool.submit(control_current, band, vlock)
            tank_cm, capacitance, _ = oscillator_point(band, vlock)
            stages.mark("oscillator_point", children_cpu())
            i_ctrl, _ = current_job.result()
            stages.mark("vco_check", children_cpu())
    c_ctrl = control_capacitance(capacitance, vlock)
    spicerun.emit("band", band)
    spicerun.emit("fit_scale_pct", (scale - 1) * 1e2)
    spicerun.emit("vlock_v", vlock)

    if options.whole:
        fb_edges, start_ghz, _, copy_from, _ = probe(logic, vdd, band, vlock, tank_cm, "probe_lock")
        spicerun.emit("start_freq_error_pct", abs(start_ghz / vco.TARGET_GHZ - 1) * 1e2)
        whole_run(logic, vdd, band, vlock, tank_cm, fb_edges, copy_from, options.whole, children_cpu())
        return

    # ---------------------------------------------------------------- parallel runs
    # From here three chains share the run slots: the probe at the lock
    # point and the transistor check that starts from its edges; the
    # settling run; the model's block runs. The block runs reuse the
    # calibration's run folders, so they start only now.
    fb_first = START_PHASE / (vco.interpolate(curve, vlock) * 1e9)
    ref_delay = fb_first + options.lead - REF_EDGE / 2
    if ref_delay <= 0:
        raise spicerun.SimulationError(f"a lead of {options.lead * 1e9:.3f} ns puts the first reference edge before 0")

    # the filter zero at this corner, for the settling run's stop
    (resistance, c1, _, _), _ = model.loop_filter()
    tau = resistance * c1

    # Within PROBE_REUSE of the bench probe's vctrl in its band, its edges
    # time the check, lying within about 0.1 % of 20 ns (20 ps) of the
    # check's own, well inside CHECK_LEAD. The settled shift moves vlock by
    # about 0.1 V, which raised the check's largest phase error from 263 to
    # 347 ps (loop bench, tt, schematic, commit fb25706), so a second probe
    # at vlock then times the check.
    def check_chain():
        if band == bench_band and abs(vlock - bench_lock) <= PROBE_REUSE:
            fb_edges, copy_from = bench_edges, PROBE_COPY
        else:
            fb_edges, _, _, copy_from, _ = probe(logic, vdd, band, vlock, tank_cm, "probe_lock")
            stages.mark("probe_lock", children_cpu())
        data, copy_until, _ = check_run(logic, band, vlock, tank_cm, fb_edges, copy_from)
        stages.mark("check", children_cpu())
        edges = regular_edges(data, vdd, "check")
        start_ghz, _ = held_frequency(data, edges[0], edges[1])
        return start_ghz, data, copy_until

    def settle_chain():
        print(f"# oscillator fit: vco bench band {bench_band} at {bench_lock:.4f} V, whole loop "
              f"{(scale - 1) * 1e2:+.2f} % from the bench when settled, band {band} at {vlock:.4f} V, "
              f"{c_ctrl * 1e15:.0f} fF and {i_ctrl * 1e9:.0f} nA into vctrl")
        stop = options.stop or settle_stop(options.lead, tau)
        runs, seconds = 0, 0.0
        while True:
            _, run_folder, spent = settling_run(logic, band, vlock, curve, c_ctrl, i_ctrl, ref_delay, stop)
            runs, seconds = runs + 1, seconds + spent
            data = read_settle(run_folder)
            figures, gap = settle_figures(data, vdd)
            stages.mark(f"settle {runs}", children_cpu())
            longer = next_stop(figures.settling, stop, runs, tau)
            if longer is None:
                return run_folder, data, figures, gap, stop, runs, seconds
            print(f"# settling run unsettled at {stop * 1e6:.3f} us (spread {figures.settling.spread_ps:.2f} ps, "
                  f"drift {figures.settling.drift_ps:+.2f} ps), run again to {longer * 1e6:.3f} us")
            stop = longer

    def blocks_chain():
        blocks = model.measure_blocks(known_bands=dict(curves), known_point=bench_point)
        stages.mark("blocks", children_cpu())
        return blocks

    with ThreadPoolExecutor(max_workers=3) as pool:
        check_job = pool.submit(check_chain)
        settle_job = pool.submit(settle_chain)
        blocks_job = pool.submit(blocks_chain)
        run_folder, data, figures, gap, stop, runs, settle_cpu = settle_job.result()
        blocks = blocks_job.result()
        start_ghz, check_data, copy_until = check_job.result()
    spicerun.emit("start_freq_error_pct", abs(start_ghz / vco.TARGET_GHZ - 1) * 1e2)

    # ---------------------------------------------------------------- settling run
    print("# settling run: transistor detector, pump, filter, taps, bias, regulator and clk divider;")
    print("# oscillator and dividers fitted to the vco bench and the probe run at this corner;")
    print("# fb's edges and the output frequency read from the oscillator's phase")
    print(f"# start error {options.lead * 1e9:+.3f} ns (fb ahead), filter zero {tau * 1e6:.3f} us")
    spicerun.emit("settled", int(figures.settling.settled))
    spicerun.emit("settle_stop_us", stop * 1e6)
    spicerun.emit("settle_runs", runs)
    spicerun.emit("settle_cpu_s", settle_cpu)
    require_settled(figures.settling, stop, runs)
    for name, value in figures.scalars().items():
        if name not in ("power_mw", "settled"):
            spicerun.emit(name, value)
    spicerun.emit("fb_edge_gap_ps", gap * 1e12)
    spicerun.emit("initial_phase_ps", abs(figures.phase_error_ps[0]))
    spicerun.emit("vctrl_final_v", data["v(vctrl)"][-1])
    spicerun.emit("locked", int(data["v(locked)"][-1] > vdd / 2))
    log = (run_folder / "settle.log").read_text(errors="replace")
    spicerun.emit("cosim_reversals", len(re.findall(REVERSAL, log)))

    # ---------------------------------------------------------------- model against the settling run
    # The model starts from the same preset and phase step, at the lock
    # voltage of its own band curve, and both phase errors are compared at
    # every reference edge.
    folder = spicerun.run_folder("model")
    model_input = folder / "model_input.txt"
    model.write_input(model_input, blocks)
    binary, _ = model.build_model(ROOT / "rtl", folder)
    model_curve = blocks["osc"]["curves"][band]
    model_vlock = float(np.interp(vco.TARGET_GHZ * 1e9, model_curve, vco.STEPS_V))
    edges = len(figures.phase_error_ps)
    _, text = model.run_model(binary, ["step", str(model_input), "--band", str(band),
                                       "--code", str(model.RESET_CODE), "--vctrl", f"{model_vlock:.5f}",
                                       "--lead-ps", f"{options.lead * 1e12:.1f}", "--cycles", str(edges)])
    _, model_errors = model.step_errors(text)
    count = min(edges, len(model_errors))
    difference = np.abs(model_errors[:count] * 1e12 - figures.phase_error_ps[:count])
    print(f"# model against the settling run over {count} reference edges, model lock at {model_vlock:.4f} V")
    spicerun.emit("step_error_pct", float(np.max(difference)) / abs(options.lead * 1e12) * 100)
    spicerun.emit("step_error_edge", int(np.argmax(difference)))
    stages.mark("model", children_cpu())

    # ---------------------------------------------------------------- transistor check
    # Within the dead band the pump's own offset, not the phase error, sets
    # the sign of the net charge, so such cycles are not judged.
    dead_band = max(DEAD_BAND, 2 * figures.static_phase_ps * 1e-12)
    counts, signs, power, errors = check_figures(check_data, copy_until, vdd, dead_band)
    print("# transistor check: every block on transistors, ten reference cycles from lock")
    spicerun.emit("divide_min", min(counts))
    spicerun.emit("divide_max", max(counts))
    spicerun.emit("dead_band_ps", dead_band * 1e12)
    spicerun.emit("correction_cycles", len(signs))
    spicerun.emit("correction_wrong", signs.count(False))
    spicerun.emit("correction_right_pct", signs.count(True) / len(signs) * 100)
    spicerun.emit("check_phase_max_ps", float(np.max(np.abs(errors))) * 1e12)
    spicerun.emit("power_mw", power * 1e3)
    spicerun.emit("cpu_s", children_cpu())


if __name__ == "__main__":
    main()
