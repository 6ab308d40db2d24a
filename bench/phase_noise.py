# ============================================================================
# phase_noise.py        phase noise from kicks, ISFs and noise densities
# ============================================================================

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun

# ---------------------------------------------------------------- conventions
# Every phase noise here is the single-sided density S_phi in rad^2/Hz, and
# L = S_phi / 2. Current densities are single-sided, as .noise gives them. A
# charge dq into a node at oscillation phase x moves the phase by
# Gamma(x) dq / q_max (Hajimiri and Lee, "A general theory of phase noise in
# electrical oscillators", section IV), and x is 0 at the rising zero
# crossing of outp minus outn. Sensitivities s(x) = Gamma(x) / q_max in rad/C
# carry the arithmetic, so that q_max only scales the printed Gamma. White
# noise then gives S_phi = Gamma_rms^2 S_i / (q_max^2 (2 pi f)^2).

BOLTZMANN = 1.380649e-23

SOURCES = ("core_n", "core_p", "tail", "coil", "varactor", "bank",
           "line_vreg", "line_tail", "line_varactor_bias", "line_bank_bias")

UNITS = ("A/rtHz", "A^2/Hz", "V/rtHz", "V^2/Hz", "Hz/rtHz", "Hz^2/Hz", "rad^2/Hz", "dBc/Hz")


# ---------------------------------------------------------------- spectra

@dataclass(frozen=True)
class Spectrum:
    freqs: np.ndarray
    values: np.ndarray
    unit: str


def spectrum(freqs, values, unit):
    """A Spectrum with its frequencies ascending and its unit one of UNITS."""
    if unit not in UNITS:
        raise spicerun.SimulationError(f"unknown unit {unit!r}")
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    values = np.atleast_1d(np.asarray(values, dtype=float))
    if freqs.shape != values.shape or freqs.ndim != 1 or len(freqs) == 0:
        raise spicerun.SimulationError(f"{len(freqs)} frequencies for {values.size} values")
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0) or np.any(np.diff(freqs) <= 0):
        raise spicerun.SimulationError("frequencies must be positive and ascending")
    return Spectrum(freqs, values, unit)


def expect(item, unit, name):
    """The values of a density in the expected unit; a wrong unit, a non-positive or non-finite value fails."""
    if not isinstance(item, Spectrum):
        raise spicerun.SimulationError(f"{name}: not a Spectrum with a unit")
    if item.unit != unit:
        raise spicerun.SimulationError(f"{name}: given in {item.unit}, {unit} expected")
    if not np.all(np.isfinite(item.values)) or np.any(item.values <= 0):
        raise spicerun.SimulationError(f"{name}: a density in {unit} is not a positive number")
    return item.values


def at_offsets(item, unit, name, freqs):
    """Density interpolated on log scales at freqs, which the spectrum must cover."""
    values = expect(item, unit, name)
    freqs = np.asarray(freqs, dtype=float)
    if freqs[0] < item.freqs[0] * (1 - 1e-9) or freqs[-1] > item.freqs[-1] * (1 + 1e-9):
        raise spicerun.SimulationError(f"{name}: {freqs[0]:g} to {freqs[-1]:g} Hz outside "
                                       f"{item.freqs[0]:g} to {item.freqs[-1]:g} Hz")
    if len(item.freqs) == 1:
        return np.full(len(freqs), values[0])
    return np.exp(np.interp(np.log(freqs), np.log(item.freqs), np.log(values)))


def dbc(s_phi):
    """L in dBc/Hz of a single-sided S_phi in rad^2/Hz."""
    return 10 * np.log10(np.asarray(s_phi, dtype=float) / 2)


def source_table(spectra, freqs):
    """Every source's S_phi at freqs, as arrays; a missing, extra or wrongly given source fails."""
    missing = [name for name in SOURCES if name not in spectra]
    extra = sorted(set(spectra) - set(SOURCES))
    if missing or extra:
        raise spicerun.SimulationError("sources " + ", ".join([f"missing {name}" for name in missing]
                                                              + [f"unknown {name}" for name in extra]))
    table = {}
    for name in SOURCES:
        values = expect(spectra[name], "rad^2/Hz", name)
        if len(spectra[name].freqs) != len(freqs) or not np.allclose(spectra[name].freqs, freqs, rtol=1e-9):
            raise spicerun.SimulationError(f"{name}: not on the requested offsets")
        table[name] = values.copy()
    return table


# ---------------------------------------------------------------- kicks

def crossing_index(rising, falling):
    """Crossing times and their cycle numbers, rising crossings whole and falling ones half.

    A waveform whose halves differ (an offset, or a layout that is not
    exactly symmetric) puts its falling crossings a little off the middle
    of the cycle. Each falling crossing is moved by the median of that
    offset, since a window that holds one more falling than rising
    crossing would otherwise read it as a phase step.
    """
    rising, falling = np.asarray(rising, dtype=float), np.asarray(falling, dtype=float)
    times = np.concatenate([rising, falling])
    kinds = np.concatenate([np.zeros(len(rising)), np.ones(len(falling))])
    order = np.argsort(times)
    times, kinds = times[order], kinds[order]
    if len(times) < 6 or np.any(kinds[1:] == kinds[:-1]):
        raise spicerun.SimulationError("rising and falling crossings do not alternate")
    inner = np.flatnonzero(kinds[1:-1] == 1) + 1
    offset = np.median(times[inner] - (times[inner - 1] + times[inner + 1]) / 2)
    times = np.where(kinds == 1, times - offset, times)
    cycles = (np.arange(len(times)) + kinds[0]) / 2
    return times, cycles


def line_fit(times, values, begin, end, least):
    """Slope and offset of a straight line through the values from begin to end, and its rms residual."""
    inside = (times > begin) & (times < end)
    if np.count_nonzero(inside) < least:
        raise spicerun.SimulationError(f"{np.count_nonzero(inside)} crossings from {begin:.5g} to {end:.5g} s, "
                                       f"{least} needed")
    centre = (begin + end) / 2
    slope, offset = np.polyfit(times[inside] - centre, values[inside], 1)
    residual = values[inside] - (offset + slope * (times[inside] - centre))
    return slope, offset - slope * centre, float(np.sqrt(np.mean(residual ** 2)))


def kick_shifts(times, cycles, kicks, window, recovery, guard, order=4):
    """Oscillation phase at each kick and the phase step it leaves, both in rad, and the worst fit residual.

    Around each kick a line of phase against time is fitted over window
    seconds ending guard before it, and another over window seconds
    starting recovery after it, both evaluated at the kick. The slow
    drift of the frequency over the run is taken out first, as a
    polynomial through the frequencies of all windows, because a line
    extrapolated over the recovery would otherwise read its curvature as
    a step.
    """
    times, cycles, kicks = (np.asarray(item, dtype=float) for item in (times, cycles, kicks))
    period = (times[-1] - times[0]) / (cycles[-1] - cycles[0])
    least = max(4, int(1.6 * window / period))
    spans = [(kick - guard - window, kick - guard) for kick in kicks]
    spans += [(kick + recovery, kick + recovery + window) for kick in kicks]

    # frequency trend
    centres = np.array([(begin + end) / 2 for begin, end in spans])
    rates = np.array([line_fit(times, cycles, begin, end, least)[0] for begin, end in spans])
    middle, scale = (centres.max() + centres.min()) / 2, max((centres.max() - centres.min()) / 2, window)
    trend = np.polynomial.Polynomial.fit((centres - middle) / scale, rates, min(order, len(spans) // 4),
                                         domain=[-1, 1], window=[-1, 1])
    drift = trend.integ()

    def expected(at):
        return scale * drift((np.asarray(at) - middle) / scale)

    residual = cycles - expected(times)

    # steps
    phases, shifts, worst = [], [], 0.0
    for kick, before, after in zip(kicks, spans[:len(kicks)], spans[len(kicks):]):
        pre = line_fit(times, residual, *before, least)
        post = line_fit(times, residual, *after, least)
        early = pre[1] + pre[0] * kick
        late = post[1] + post[0] * kick
        phases.append(2 * math.pi * ((expected(kick) + early) % 1.0))
        shifts.append(2 * math.pi * (late - early))
        worst = max(worst, pre[2], post[2])
    return np.array(phases), np.array(shifts), 2 * math.pi * worst


# ---------------------------------------------------------------- ISF

def fourier_fit(phases, values, harmonics):
    """Complex coefficients C[0..harmonics] of a least-squares Fourier series.

    The series is C[0] + sum over h of 2 Re(C[h] exp(j h x)), so the mean
    is C[0] and the rms is sqrt(|C[0]|^2 + 2 sum |C[h]|^2).
    """
    phases, values = np.asarray(phases, dtype=float), np.asarray(values, dtype=float)
    if len(phases) < 2 * harmonics + 2:
        raise spicerun.SimulationError(f"{len(phases)} points for {harmonics} harmonics")
    columns = [np.ones_like(phases)]
    for h in range(1, harmonics + 1):
        columns += [np.cos(h * phases), np.sin(h * phases)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    coefficients = [complex(solution[0])]
    for h in range(1, harmonics + 1):
        coefficients.append(complex(solution[2 * h - 1], -solution[2 * h]) / 2)
    return np.array(coefficients)


def unsmeared(coefficients, width, freq):
    """Coefficients of the ISF itself from those measured with Gaussian kicks of the given sigma."""
    orders = np.arange(len(coefficients))
    return np.asarray(coefficients) * np.exp((orders * 2 * math.pi * freq * width) ** 2 / 2)


def series_value(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    value = np.full(phases.shape, coefficients[0].real)
    for h in range(1, len(coefficients)):
        value += 2 * np.real(coefficients[h] * np.exp(1j * h * phases))
    return value


def series_rms(coefficients):
    return float(np.sqrt(abs(coefficients[0]) ** 2 + 2 * np.sum(np.abs(coefficients[1:]) ** 2)))


def sampled_rms(samples):
    """rms of a function sampled at equally spaced phases over one cycle."""
    return float(np.sqrt(np.mean(np.asarray(samples, dtype=float) ** 2)))


def sampled_mean(samples):
    return float(np.mean(np.asarray(samples, dtype=float)))


def harmonic(samples, order):
    """Complex Fourier coefficient of the given order of equally spaced samples over one cycle."""
    samples = np.asarray(samples, dtype=float)
    phases = 2 * math.pi * np.arange(samples.shape[0]) / samples.shape[0]
    weights = np.exp(-1j * order * phases)
    return np.tensordot(weights, samples, axes=(0, 0)) / samples.shape[0]


def tank_charge(freq, inductance, amplitude):
    """q_max of a tank that resonates at freq with inductance, for a peak swing of amplitude."""
    return amplitude / ((2 * math.pi * freq) ** 2 * inductance)


# ---------------------------------------------------------------- cyclostationary sources

def effective_rate(low, harmonics):
    """Single-sided density of the phase's rate in rad^2/s^2/Hz.

    Both arguments hold the effective ISF, s(x) times the noise current
    density in A/rtHz, at equally spaced phases over one cycle (phases
    along the first axis). low is taken at the offsets themselves and
    meets the ISF's mean. harmonics maps each order h >= 1 to the samples
    taken at h f0, which meet the ISF's harmonic h.
    """
    low = np.asarray(low, dtype=float)
    if not np.all(np.isfinite(low)):
        raise spicerun.SimulationError("an effective ISF at the offsets is not a number")
    total = np.abs(harmonic(low, 0)) ** 2
    for order, samples in harmonics.items():
        samples = np.asarray(samples, dtype=float)
        if order < 1 or samples.shape[0] != low.shape[0] or not np.all(np.isfinite(samples)):
            raise spicerun.SimulationError(f"effective ISF at harmonic {order} is incomplete")
        total = total + 2 * np.abs(harmonic(samples, order)) ** 2
    return total


def rate_density(isf, densities, low):
    """effective_rate of one noise current into one node.

    isf holds s(x) in rad/C, densities maps each harmonic h >= 1 to the
    current density in A/rtHz at h f0 over the phases, and low holds the
    density at the offsets, phases along the first axis. The noise
    modulation is the density's square root over the cycle, its sign taken
    as fixed.
    """
    isf = np.asarray(isf, dtype=float)
    low = np.asarray(low, dtype=float)
    if low.shape[0] != len(isf):
        raise spicerun.SimulationError(f"low-frequency densities for {low.shape[0]} phases, {len(isf)} expected")
    for name, values in [("offsets", low)] + [(f"harmonic {h}", v) for h, v in densities.items()]:
        values = np.asarray(values, dtype=float)
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise spicerun.SimulationError(f"a current density at the {name} is not a number or negative")
    shape = (len(isf),) + (1,) * (low.ndim - 1)
    return effective_rate(isf.reshape(shape) * low,
                          {order: isf * np.asarray(values, dtype=float) for order, values in densities.items()})


def phase_from_rate(rate, freqs):
    """S_phi in rad^2/Hz from the density of the phase's rate."""
    return np.asarray(rate, dtype=float) / (2 * math.pi * np.asarray(freqs, dtype=float)) ** 2


def white_phase_noise(gamma_rms, current, q_max, freqs):
    """S_phi of a white noise current (A/rtHz) through an ISF of rms gamma_rms."""
    density = expect(current, "A/rtHz", "white current")
    return phase_from_rate(gamma_rms ** 2 * density ** 2 / q_max ** 2, freqs)


def flicker_phase_noise(gamma_dc, current, q_max, freqs):
    """S_phi of a low-frequency noise current (A/rtHz at freqs) through the mean gamma_dc of the ISF."""
    density = at_offsets(current, "A/rtHz", "flicker current", freqs)
    return phase_from_rate(gamma_dc ** 2 * density ** 2 / q_max ** 2, freqs)


# ---------------------------------------------------------------- lines

def line_phase_noise(density, sensitivity, freqs):
    """S_phi of a line: its density (V/rtHz) times the oscillator's Hz/V is frequency noise, over f^2."""
    volts = at_offsets(density, "V/rtHz", "line density", freqs)
    if not math.isfinite(sensitivity):
        raise spicerun.SimulationError(f"line sensitivity {sensitivity}")
    return (volts * sensitivity) ** 2 / np.asarray(freqs, dtype=float) ** 2
