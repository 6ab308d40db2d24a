# ============================================================================
# vco_noise.py        oscillator phase noise by source at lock
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import phase_noise
import spicerun
import vco_lines

# ---------------------------------------------------------------- settings

COIL_H          = 1.521e-9     # both windings of the coil model
CORE_A          = 3.56e-3      # core current at lock, tt, the line noise deck's regulator load
CORE_SPREAD     = 0.10

KICKS           = 32           # on each node, full and half charge in turn
KICK_C          = 13e-15       # about 1 % of q_max
TAIL_KICK_C     = 65e-15       # the tail carries XCT, 20 pF
KICK_WIDTH_S    = 2.5e-12
GOLDEN          = (math.sqrt(5) - 1) / 2
SETTLE_S        = 120e-9
RECOVERY_CYCLES = 16
WINDOW_CYCLES   = 8
GUARD_CYCLES    = 1
ISF_HARMONICS   = 7
HALF_HARMONICS  = 5
HALF_SPREAD     = 0.03

PHASES          = 16
HARMONICS       = PHASES // 2

STEP_A          = 50e-6
STEP_S          = 5e-12
STEP_CYCLES     = 200

# Segments of the steady-current run, each with the node that carries
# STEP_A, its sign and the wait before the frequency window. Each node goes
# to +STEP_A and then to -STEP_A, so that what is left of the start-up's
# settling falls mostly out of the difference.
STEP_PLAN = [
    # node     sign   wait
    ("outp",   +1,    250e-9),
    ("outp",   -1,    100e-9),
    ("tail",   +1,    60e-9),
    ("tail",   -1,    60e-9),
]

NODES = ("outp", "outn", "tail", "gap", "gan", "gbp", "gbn", "gcp", "gcn", "iap", "ian", "ibp", "ibn",
         "icp", "icn", "wap", "wan", "wbp", "wbn", "wcp", "wcn", "xp0", "xn0", "xp1", "xn1",
         "xp2", "xn2", "xp3", "xn3")

SPICE_NODES = {"outp": "outp", "outn": "outn", "tail": "xvco.tail"}

OUTPUTS = ("p", "n", "d", "t")

# Device noise generators by source. The first match counts, and a
# generator that matches none fails the run. The bias resistors of the
# varactor and the bank count here only at the carrier's harmonics, since
# their low-frequency noise is the lines'. The pinned lines leave the tail
# mirror, its filter and XRV without a path into the tank, and rctrl is the
# bench's stand-in for the loop filter, whose noise the loop model counts.
GROUPS = [
    # prefix              source
    ("m.xvco.xmn1.",      "core_n"),
    ("m.xvco.xmn2.",      "core_n"),
    ("m.xvco.xmp1.",      "core_p"),
    ("m.xvco.xmp2.",      "core_p"),
    ("m.xvco.xmt.",       "tail"),
    ("r.xcoil.",          "coil"),
    ("r.xvar.xdrawn.",    "line_varactor_bias"),
    ("m.xvar.xdrawn.",    "varactor"),
    ("r.xvar.",           "varactor"),
    ("m.xbank.",          "bank"),
    ("r.xbank.",          "line_bank_bias"),
    ("m.xvco.xmd.",       None),
    ("m.xvco.xmb.",       None),
    ("r.xvco.xrv.",       None),
    ("r.xvco.xrf",        None),
    ("rctrl",             None),
]
CARRIER_ONLY = ("line_varactor_bias", "line_bank_bias")

# Lines of vco_lines by source. Their powers add, which ignores that vreg
# also reaches the varactor's gates and the bank's plates through the
# dividers and so correlates line_vreg with the bias lines.
LINE_SOURCES = {
    "line_vreg":          ("vreg",),
    "line_tail":          ("tail",),
    "line_varactor_bias": ("gates_a", "vhigh", "vlow", "vsd"),
    "line_bank_bias":     ("vplate", "pb0", "pb1", "pb2", "pb3"),
}

OWN_SOURCES = ("core_n", "core_p", "tail", "coil", "varactor", "bank")
REPORT_HZ = (100e3, 1e6, 10e6)


def band_bits(code):
    return {f"bit{bit}": code >> bit & 1 for bit in range(4)}


# ---------------------------------------------------------------- kick sources

def kick_times(start, count, spacing, period):
    """Kick centres from start, spacing apart, each moved on by the golden share of a cycle.

    The golden ratio spreads the kicks evenly over the cycle whatever the
    exact period, and every other kick still covers it.
    """
    return np.array([start + k * spacing + (k * GOLDEN % 1.0) * period for k in range(count)])


def kick_source(name, plus, minus, times, charges, width=KICK_WIDTH_S):
    """A behavioural current that drives each charge into plus as a Gaussian pulse of the given sigma.

    A PWL source puts a breakpoint at every corner, where the integration
    restarts, and PWL kicks of zero charge still left steps of about
    0.02 mrad. The Gaussians leave the step control alone.
    """
    terms = [f"{charge / (width * math.sqrt(2 * math.pi)):.7e}*exp(-0.5*((time-{time:.7e})/{width:.4e})^2)"
             for time, charge in zip(times, charges)]
    return f"{name} {minus} {plus} i = " + "\n+ + ".join(terms) + "\n"


# ---------------------------------------------------------------- line operating point

def line_pins(folder):
    """Pinned line values from the line noise deck's operating point."""
    log = Path(folder) / "lines_noise.log"
    try:
        figs = spicerun.figures(log.read_text())
    except OSError as error:
        raise spicerun.SimulationError(f"{log}: cannot read ({error.strerror})") from None
    try:
        return {param: f"{figs[key]:.6g}" for param, key in vco_lines.PINS.items()}
    except KeyError as missing:
        raise spicerun.SimulationError(f"line noise deck printed no {missing}") from None


# ---------------------------------------------------------------- kicks

def kick_plan(period):
    """Kick centres and charges of each node, the snapshot time and the run's stop."""
    spacing = (RECOVERY_CYCLES + WINDOW_CYCLES + GUARD_CYCLES) * period
    plan, start = {}, SETTLE_S
    for node, charge in (("tail", TAIL_KICK_C), ("outp", KICK_C), ("diff", KICK_C)):
        times = kick_times(start, KICKS, spacing, period)
        plan[node] = (times, np.array([charge if k % 2 == 0 else charge / 2 for k in range(KICKS)]))
        start = times[-1] + spacing
    snap = SETTLE_S - (WINDOW_CYCLES + 4 * GUARD_CYCLES) * period
    return plan, snap, start


def kick_run(code, lock_v, pins, period):
    """Kicked transient: waveform rows, node voltages at the snapshot phases, the plan and the CPU seconds."""
    plan, snap, stop = kick_plan(period)
    folder = spicerun.run_folder("vco_isf")
    sources = {"tail": ("0", "xvco.tail"), "outp": ("0", "outp"), "diff": ("outn", "outp")}
    text = ""
    for node, (times, charges) in plan.items():
        minus, plus = sources[node]
        text += kick_source(f"bkick_{node}", plus, minus, times, charges)
    (folder / "kicks.spice").write_text(text)
    values = {"lock_v": f"{lock_v:.4f}", **band_bits(code), **pins, "stop": f"{stop * 1e9:.3f}n",
              "snap": f"{snap:.6e}", "period": f"{period:.6e}", "phases": PHASES, "tstep": "1.25p"}
    figs, folder, seconds = spicerun.plain("vco_isf", "vco_isf", values, extra=[folder / "kicks.spice"])
    waves = measure.read_wrdata(folder / "isf.txt", ["diff", "tail", "icore"], min_rows=1000)
    snapshot = {}
    for node in NODES:
        try:
            snapshot[node] = np.array([figs[f"snap_{node}_{k}"] for k in range(PHASES)])
        except KeyError as missing:
            raise spicerun.SimulationError(f"kick deck printed no {missing}") from None
    at = np.array([figs[f"snap_at_{k}"] for k in range(PHASES)])
    (folder / "isf.txt").unlink()
    return waves, at, snapshot, plan, seconds


def isf_fits(waves, plan):
    """Fourier series of s(x) in rad/C at each kicked node, with the kick figures.

    Each node's kicks alternate between full and half charge, and the rms
    of the two sets must agree within HALF_SPREAD.
    """
    time, diff = waves["time"], waves["diff"]
    times, cycles = phase_noise.crossing_index(measure.crossings(time, diff, 0.0),
                                               measure.crossings(time, diff, 0.0, rising=False))
    period = np.median(np.diff(times)) * 2
    fits, figures = {}, {}
    for node, (kicks, charges) in plan.items():
        phases, shifts, residual = phase_noise.kick_shifts(
            times, cycles, kicks, WINDOW_CYCLES * period, RECOVERY_CYCLES * period, GUARD_CYCLES * period)
        sensitivity = shifts / charges
        raw = phase_noise.fourier_fit(phases, sensitivity, ISF_HARMONICS)
        sets = [phase_noise.fourier_fit(phases[part], sensitivity[part], HALF_HARMONICS)
                for part in (slice(0, None, 2), slice(1, None, 2))]
        fits[node] = phase_noise.unsmeared(raw, KICK_WIDTH_S, 1 / period)
        figures[node] = {
            "rms": phase_noise.series_rms(fits[node]),
            "mean": fits[node][0].real,
            "half_ratio": phase_noise.series_rms(sets[1]) / phase_noise.series_rms(sets[0]),
            "scatter": float(np.sqrt(np.mean((sensitivity - phase_noise.series_value(raw, phases)) ** 2))),
            "residual": residual,
            "largest_shift": float(np.max(np.abs(shifts))),
        }
    for node, item in figures.items():
        if abs(item["half_ratio"] - 1) > HALF_SPREAD:
            raise spicerun.SimulationError(f"ISF on {node}: half-charge kicks give {item['half_ratio']:.4f} "
                                           f"of the full kicks' rms")
    return fits, figures, times, cycles


def swing(waves, begin, end):
    """Peak differential amplitude and mean core current from begin to end."""
    inside = (waves["time"] > begin) & (waves["time"] < end)
    if np.count_nonzero(inside) < 100:
        raise spicerun.SimulationError(f"no waveform from {begin:.4g} to {end:.4g} s")
    values = waves["diff"][inside]
    return (values.max() - values.min()) / 2, float(np.mean(waves["icore"][inside]))


# ---------------------------------------------------------------- steady currents

def step_plan(period):
    """Segments of the steady-current run (node, sign, start, window start, window end) and the stop."""
    window = (STEP_CYCLES + 10) * period
    segments, time = [], 0.0
    for node, sign, wait in STEP_PLAN:
        segments.append((node, sign, time, time + wait, time + wait + window))
        time += wait + window
    return segments, time


def step_run(code, lock_v, pins, period):
    """Settled frequency per ampere into outp and into the tail, in Hz/A, and the CPU seconds."""
    segments, stop = step_plan(period)
    folder = spicerun.run_folder("vco_isf_steps")
    text = ""
    for node in ("outp", "tail"):
        levels = [sign * STEP_A if other == node else 0.0 for other, sign, _, _, _ in segments]
        points = [f"0 {levels[0]:.6e}"]
        for index in range(1, len(segments)):
            begin = segments[index][2]
            points.append(f"{begin:.6e} {levels[index - 1]:.6e} {begin + 1e-9:.6e} {levels[index]:.6e}")
        text += f"istep_{node} 0 {SPICE_NODES[node]} pwl(" + " ".join(points) + ")\n"
    (folder / "steps.spice").write_text(text)
    values = {"lock_v": f"{lock_v:.4f}", **band_bits(code), **pins, "stop": f"{stop * 1e9:.3f}n",
              "phases": 0, "tstep": f"{STEP_S * 1e12:g}p"}
    _, folder, seconds = spicerun.plain("vco_isf", "vco_isf_steps", values, extra=[folder / "steps.spice"])
    waves = measure.read_wrdata(folder / "isf.txt", ["diff"], min_rows=1000)
    edges = measure.crossings(waves["time"], waves["diff"], 0.0)
    freqs, previous = {}, None
    for node, sign, _, begin, end in segments:
        freq, first, second, _ = vco_lines.window_frequency(edges, begin, end, STEP_CYCLES)
        change = 0.0 if previous is None else freq - previous
        vco_lines.check_settled(f"{node} at {sign * STEP_A * 1e6:+g} uA", change, (first, second))
        freqs[node, sign] = previous = freq
    (folder / "isf.txt").unlink()
    gains = {node: (freqs[node, +1] - freqs[node, -1]) / (2 * STEP_A) for node in ("outp", "tail")}
    return gains, seconds


# ---------------------------------------------------------------- device noise

def read_table(path):
    """Column names and rows of a wrdata file written with wr_vecnames; any defect fails."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise spicerun.SimulationError(f"{path}: cannot read ({error.strerror})") from None
    if len(lines) < 2 or lines[0][0].lower() != "frequency":
        raise spicerun.SimulationError(f"{path}: no frequency header")
    names = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise spicerun.SimulationError(f"{path}: a row is not numeric") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise spicerun.SimulationError(f"{path}: rows do not match the {len(names)} names")
    if not np.all(np.isfinite(rows)) or np.any(rows[:, 2:] < 0):
        raise spicerun.SimulationError(f"{path}: a density is negative or not a number")
    return names, rows


def generators(names):
    """Column index of every noise generator, the device totals left out."""
    found = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    leaves = {}
    for name in found:
        if any(other != name and other.startswith((name + ".", name + "_")) for other in found):
            continue
        leaves[name[len("onoise") + 1:]] = names.index(name)
    return leaves


def source_of(generator):
    for prefix, source in GROUPS:
        if generator.startswith(prefix):
            return source
    raise spicerun.SimulationError(f"noise generator {generator} belongs to no source")


def noise_run(phase, code, lock_v, pins, f0, voltages):
    """Noise current densities (A/rtHz) of every generator into the held nodes at one phase.

    Returns the harmonic frequencies, the offsets, {output: {generator:
    (harmonic densities, offset densities)}} and the CPU seconds.
    """
    values = {"lock_v": f"{lock_v:.4f}", **band_bits(code), **pins, "f0": f"{f0:.6e}",
              **{f"v_{node}": f"{voltage:.6f}" for node, voltage in voltages.items()}}
    _, folder, seconds = spicerun.plain("vco_device_noise", f"vco_noise{phase:02d}", values)
    tables, orders, offsets = {}, None, None
    for output in OUTPUTS:
        harm_names, harm = read_table(folder / f"harm_{output}.txt")
        low_names, low = read_table(folder / f"low_{output}.txt")
        if len(harm) != HARMONICS or not np.allclose(harm[:, 0], f0 * np.arange(1, HARMONICS + 1), rtol=1e-4):
            raise spicerun.SimulationError(f"{folder}: harmonic sweep of {output} is not f0 to {HARMONICS} f0")
        columns, low_columns = generators(harm_names), generators(low_names)
        if set(columns) != set(low_columns):
            raise spicerun.SimulationError(f"{folder}: the sweeps of {output} list different generators")
        tables[output] = {name: (harm[:, index], low[:, low_columns[name]]) for name, index in columns.items()}
        orders, offsets = harm[:, 0], low[:, 0]
    if set(tables["p"]) != set(tables["t"]):
        raise spicerun.SimulationError(f"{folder}: outputs list different generators")
    return orders, offsets, tables, seconds


def effective_isf(densities, isf):
    """Effective ISF of one generator in rad/s/rtHz at each phase and frequency.

    densities maps each output to the generator's current density into
    it (phases along the first axis), and isf each of outp, outn and the
    tail to s(x) in rad/C. The generator's currents into outp and outn are
    in phase where the densities show (|p|^2 + |n|^2 - 4 |d|^2 > 0 over
    the cycle) and opposed otherwise, and its current into the tail opposes
    the larger of them, as through a pair device.
    """
    p, n, d, t = (np.asarray(densities[output], dtype=float) for output in OUTPUTS)
    shape = (p.shape[0],) + (1,) * (p.ndim - 1)
    s_p, s_n, s_t = (np.asarray(isf[node], dtype=float).reshape(shape) for node in ("outp", "outn", "tail"))
    together = np.where(np.sum(p ** 2 + n ** 2 - 4 * d ** 2, axis=0) >= 0, 1.0, -1.0)
    outp_leads = np.sum(p ** 2, axis=0) >= np.sum(n ** 2, axis=0)
    sign_p = np.where(outp_leads, 1.0, together)
    sign_n = np.where(outp_leads, together, 1.0)
    return sign_p * s_p * p + sign_n * s_n * n - s_t * t


def device_rates(runs, isf):
    """Density of the phase's rate of each source at the offsets of the noise runs (rad^2/s^2/Hz)."""
    orders, offsets = runs[0][0], runs[0][1]
    names = set(runs[0][2]["p"])
    if any(set(run[2]["p"]) != names or not np.allclose(run[1], offsets) for run in runs):
        raise spicerun.SimulationError("the phases' noise runs list different generators or offsets")
    rates = {}
    for name in sorted(names):
        source = source_of(name)
        if source is None:
            continue
        harmonics = {output: np.array([run[2][output][name][0] for run in runs]) for output in OUTPUTS}
        low = {output: np.array([run[2][output][name][1] for run in runs]) for output in OUTPUTS}
        at_harmonics = effective_isf(harmonics, isf)
        at_offsets = effective_isf(low, isf)
        if source in CARRIER_ONLY:
            at_offsets = np.zeros_like(at_offsets)
        rate = phase_noise.effective_rate(at_offsets, {order: at_harmonics[:, order - 1]
                                                       for order in range(1, HARMONICS + 1)})
        rates[source] = rates.get(source, 0.0) + rate
    return offsets, rates


def left_out(runs):
    """Share of the differential output's noise at f0 that comes from generators of no source."""
    total = kept = 0.0
    for _, _, tables, _ in runs:
        for name, (harmonics, _) in tables["d"].items():
            total += harmonics[0] ** 2
            kept += harmonics[0] ** 2 if source_of(name) is not None else 0.0
    return 1 - kept / total


# ---------------------------------------------------------------- sources

def check_offsets(frequencies):
    freqs = np.asarray(frequencies, dtype=float)
    if freqs.ndim != 1 or len(freqs) < 2 or not np.all(np.isfinite(freqs)) or np.any(np.diff(freqs) <= 0):
        raise spicerun.SimulationError("offsets must be finite and ascending")
    if freqs[0] < 10e3 * (1 - 1e-9) or freqs[-1] > 100e6 * (1 + 1e-9):
        raise spicerun.SimulationError(f"offsets {freqs[0]:g} to {freqs[-1]:g} Hz outside 10 kHz to 100 MHz")
    return freqs


def line_spectra(lines, folder, freqs):
    """S_phi of each line source at freqs from the line noise run's spectra and the pushing."""
    spectra = {}
    for source, names in LINE_SOURCES.items():
        total = np.zeros(len(freqs))
        for name in names:
            offsets, values = vco_lines.read_noise(Path(folder) / f"noise_{name}.txt")
            density = phase_noise.spectrum(offsets, values, "V/rtHz")
            total += phase_noise.line_phase_noise(density, lines["gains"][name], freqs)
        spectra[source] = total
    return spectra


def oscillator_sources(band, vctrl_v, frequencies):
    """Open-loop S_phi in rad^2/Hz of every source at the offsets, and the CPU seconds of the runs."""
    freqs = check_offsets(frequencies)
    if band not in range(16):
        raise spicerun.SimulationError(f"band {band}")

    # lines, then the oscillator on the lines' operating point
    lines = vco_lines.lines_run(band, vctrl_v, CORE_A)
    cpu = lines["cpu"]
    line_folder = spicerun.corner()["dir"] / "lines_noise"
    pins = line_pins(line_folder)
    guess = 1 / lines["freq"]

    waves, at, snapshot, plan, seconds = kick_run(band, vctrl_v, pins, guess)
    cpu += seconds
    gains, seconds = step_run(band, vctrl_v, pins, guess)
    cpu += seconds

    # ISFs
    fits, figures, times, cycles = isf_fits(waves, plan)
    f0 = (cycles[-1] - cycles[0]) / (times[-1] - times[0])
    first = plan["tail"][0][0]
    amplitude, core = swing(waves, first - (WINDOW_CYCLES + 2 * GUARD_CYCLES) / f0, first - GUARD_CYCLES / f0)
    if abs(core - CORE_A) > CORE_SPREAD * CORE_A:
        raise spicerun.SimulationError(f"core current {core * 1e3:.3f} mA, the line noise deck assumed "
                                       f"{CORE_A * 1e3:.3f} mA")
    q_max = phase_noise.tank_charge(f0, COIL_H, amplitude)
    phases = 2 * math.pi * (np.interp(at, times, cycles) % 1.0)
    # A kick on outp or the tail moves the tank's common mode, which settles
    # over tens of ns through the varactor's gate resistors, long after the
    # kick's windows. The ISF's mean there therefore comes from the steady
    # currents, larger than the kicks' (the report prints both), and is used
    # at every offset, which overstates it above a few MHz.
    settled = {node: 2 * math.pi * gains[node] for node in ("outp", "tail")}
    isf = {node: phase_noise.series_value(fits[node], phases) - fits[node][0].real + settled[node]
           for node in ("outp", "tail")}
    diff = phase_noise.series_value(fits["diff"], phases)
    isf["outn"] = isf["outp"] - diff
    mirror = phase_noise.series_value(fits["outp"], phases + math.pi) - fits["outp"][0].real + settled["outp"]
    symmetry = phase_noise.sampled_rms(mirror - isf["outn"]) / phase_noise.sampled_rms(diff)

    # device noise at each phase
    runs = []
    for phase in range(PHASES):
        voltages = {node: snapshot[node][phase] for node in NODES}
        run = noise_run(phase, band, vctrl_v, pins, f0, voltages)
        runs.append(run)
        cpu += run[3]
    offsets, rates = device_rates(runs, isf)

    spectra = {}
    carrier = {}
    for source, rate in rates.items():
        on_grid = phase_noise.spectrum(offsets, phase_noise.phase_from_rate(rate, offsets), "rad^2/Hz")
        carrier[source] = phase_noise.at_offsets(on_grid, "rad^2/Hz", source, freqs)
    for source in OWN_SOURCES:
        if source not in carrier:
            raise spicerun.SimulationError(f"no noise generator of {source} in the noise runs")
        spectra[source] = phase_noise.spectrum(freqs, carrier[source], "rad^2/Hz")
    for source, values in line_spectra(lines, line_folder, freqs).items():
        spectra[source] = phase_noise.spectrum(freqs, values + carrier.get(source, 0.0), "rad^2/Hz")
    table = phase_noise.source_table(spectra, freqs)

    report(table, freqs, figures, q_max, amplitude, core, f0, gains, symmetry, left_out(runs), cpu)
    return table, cpu


# ---------------------------------------------------------------- report

def report(table, freqs, figures, q_max, amplitude, core, f0, gains, symmetry, share, cpu):
    """Print the ISFs and each source's L, and emit the figures."""
    print(f"# oscillator at {f0 / 1e9:.6f} GHz, peak differential swing {amplitude:.4f} V, "
          f"core {core * 1e3:.3f} mA, q_max {q_max * 1e12:.4f} pC (C from the coil's {COIL_H * 1e9:.3f} nH)")
    print(f"# kicks of {KICK_C / q_max * 100:.2f} % of q_max and half that, {TAIL_KICK_C / q_max * 100:.2f} % "
          f"on the tail, Gaussian with sigma {KICK_WIDTH_S * 1e12:g} ps")
    for node, label in (("diff", "across the tank"), ("outp", "on outp"), ("tail", "on the tail")):
        item = figures[node]
        print(f"# ISF {label:15s} rms {item['rms'] * q_max:.4f}, mean {item['mean'] * q_max:+.4f}, "
              f"half-charge kicks give {item['half_ratio']:.4f} of the rms, "
              f"scatter {item['scatter'] * q_max:.4f}, largest step {item['largest_shift'] * 1e3:.2f} mrad")
    for node in ("outp", "tail"):
        print(f"# ISF mean on {node} under a steady current {2 * math.pi * gains[node] * q_max:+.4f} "
              f"({gains[node] * 1e-9:+.4f} kHz/uA), used at every offset")
    print(f"# outn from outp less the difference against outp half a cycle on: {symmetry:.3f} of the difference's rms")
    print(f"# noise into the tank at f0 from no source (bench and pinned lines): {share * 100:.2f} %")

    spicerun.emit("qmax_pc", q_max * 1e12)
    spicerun.emit("isf_rms", figures["diff"]["rms"] * q_max)
    spicerun.emit("isf_dc", figures["diff"]["mean"] * q_max)
    for node in ("outp", "tail"):
        spicerun.emit(f"isf_rms_{node}", figures[node]["rms"] * q_max)
        spicerun.emit(f"isf_dc_{node}", 2 * math.pi * gains[node] * q_max)

    print("# L in dBc/Hz at " + ", ".join(f"{offset / 1e6:g} MHz" for offset in REPORT_HZ))
    for source, values in table.items():
        at = np.exp(np.interp(np.log(REPORT_HZ), np.log(freqs), np.log(values)))
        print(f"# {source:20s} " + " ".join(f"{level:8.2f}" for level in phase_noise.dbc(at)))
    own = sum(table[source] for source in OWN_SOURCES)
    whole = sum(table.values())
    for source, values in table.items():
        spicerun.emit(f"pn_1mhz_dbc_{source}", float(phase_noise.dbc(np.interp(1e6, freqs, values))))
    spicerun.emit("pn_1mhz_dbc_own", float(phase_noise.dbc(np.interp(1e6, freqs, own))))
    spicerun.emit("pn_1mhz_dbc_all", float(phase_noise.dbc(np.interp(1e6, freqs, whole))))
    spicerun.emit("vco_noise_cpu_s", cpu)
