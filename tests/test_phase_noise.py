# ============================================================================
# test_phase_noise.py        checks of the phase noise arithmetic
# ============================================================================

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402
import phase_noise  # noqa: E402
import spicerun  # noqa: E402
import vco_noise  # noqa: E402

CASES = ROOT / "tests" / "cases"
KT = phase_noise.BOLTZMANN * 300.15

# ---------------------------------------------------------------- ISF arithmetic

def test_sine_isf_has_rms_of_one_over_root_two_and_no_mean():
    phases = 2 * math.pi * np.arange(64) / 64
    assert phase_noise.sampled_rms(np.sin(phases)) == pytest.approx(1 / math.sqrt(2))
    assert phase_noise.sampled_mean(np.sin(phases)) == pytest.approx(0, abs=1e-12)
    scattered = np.sort(np.random.default_rng(1).uniform(0, 2 * math.pi, 40))
    fit = phase_noise.fourier_fit(scattered, -np.sin(scattered + 0.3), 5)
    assert phase_noise.series_rms(fit) == pytest.approx(1 / math.sqrt(2))
    assert abs(fit[0]) < 1e-12
    assert phase_noise.series_value(fit, [0.0, 1.0]) == pytest.approx(-np.sin(np.array([0.3, 1.3])))


def test_white_noise_through_a_sine_gives_the_textbook_form():
    current = phase_noise.spectrum([1e6], [math.sqrt(4 * KT / 1e3)], "A/rtHz")
    q_max = 1e-12
    textbook = phase_noise.white_phase_noise(1 / math.sqrt(2), current, q_max, [1e6])
    assert phase_noise.dbc(textbook)[0] == pytest.approx(10 * math.log10(KT / (1e3 * 1e-24 * (2 * math.pi * 1e6) ** 2)))
    phases = 2 * math.pi * np.arange(16) / 16
    density = np.full(16, current.values[0])
    rate = phase_noise.rate_density(np.sin(phases) / q_max, {order: density for order in range(1, 9)},
                                    density[:, None])
    assert phase_noise.phase_from_rate(rate, [1e6]) == pytest.approx(textbook)


def test_flicker_goes_through_the_mean_alone():
    current = phase_noise.spectrum([1e4, 1e8], [1e-9, 1e-11], "A/rtHz")
    flat = phase_noise.flicker_phase_noise(0.2, current, 1e-12, [1e5])
    assert flat[0] == pytest.approx(0.2 ** 2 * 1e-19 / 1e-24 / (2 * math.pi * 1e5) ** 2)
    phases = 2 * math.pi * np.arange(16) / 16
    rate = phase_noise.rate_density((0.2 + np.sin(phases)) / 1e-12, {}, np.full((16, 1), 10 ** -9.5))
    assert phase_noise.phase_from_rate(rate, [1e5]) == pytest.approx(flat)


def test_line_phase_noise_is_frequency_noise_over_f_squared():
    density = phase_noise.spectrum([1e4, 1e8], [10e-9, 10e-9], "V/rtHz")
    s_phi = phase_noise.line_phase_noise(density, -100e6, np.array([1e5, 1e6]))
    assert s_phi == pytest.approx([1e-10, 1e-12])


def test_tank_charge():
    assert phase_noise.tank_charge(4e9, 1.5e-9, 1.2) == pytest.approx(1.2 / ((2 * math.pi * 4e9) ** 2 * 1.5e-9))


# ---------------------------------------------------------------- kicks

def test_kick_steps_come_back_through_a_drifting_frequency():
    freq, drift = 4e9, 2e3 / 1e-9
    kicks = np.array([40e-9, 47e-9, 54e-9])
    steps = np.array([0.01, -0.004, 0.007])
    time = np.arange(0, 65e-9, 1e-12)
    phase = freq * time + drift * time ** 2 / 2 + sum(step / (2 * math.pi) * (time > kick)
                                                      for kick, step in zip(kicks, steps))
    wave = np.sin(2 * math.pi * phase)
    times, cycles = phase_noise.crossing_index(measure.crossings(time, wave, 0.0),
                                               measure.crossings(time, wave, 0.0, rising=False))
    phases, shifts, residual = phase_noise.kick_shifts(times, cycles, kicks, 2e-9, 4e-9, 0.25e-9)
    assert shifts == pytest.approx(steps, abs=2e-4)
    expected = 2 * math.pi * ((freq * kicks + drift * kicks ** 2 / 2) % 1.0)
    assert np.angle(np.exp(1j * (phases - expected))) == pytest.approx(0, abs=0.01)


def test_uneven_halves_read_no_step():
    freq = 4e9
    time = np.arange(0, 40e-9, 1e-12)
    wave = np.sin(2 * math.pi * freq * time) + 0.02
    times, cycles = phase_noise.crossing_index(measure.crossings(time, wave, 0.0),
                                               measure.crossings(time, wave, 0.0, rising=False))
    kicks = 20e-9 + np.arange(8) * 0.03e-9
    _, shifts, residual = phase_noise.kick_shifts(times, cycles, kicks, 2e-9, 4e-9, 0.25e-9)
    assert np.max(np.abs(shifts)) < 2e-5
    assert residual < 2e-5


def test_kick_times_spread_each_set_over_the_cycle():
    times = vco_noise.kick_times(0, 32, 25 * 250e-12, 250e-12)
    phases = (times % 250e-12) / 250e-12
    for every in (phases[0::2], phases[1::2]):
        ordered = np.sort(every)
        assert np.max(np.diff(np.concatenate([ordered, ordered[:1] + 1]))) < 0.15


def test_kick_source_carries_the_charge():
    text = vco_noise.kick_source("bkick", "outp", "outn", [10e-9, 20e-9], [26e-15, 13e-15])
    assert text.startswith("bkick outn outp i = ")
    terms = re.findall(r"([0-9.e+-]+)\*exp\(-0\.5\*\(\(time-([0-9.e+-]+)\)/([0-9.e+-]+)\)\^2\)", text)
    assert [float(centre) for _, centre, _ in terms] == pytest.approx([10e-9, 20e-9])
    charges = [float(peak) * float(width) * math.sqrt(2 * math.pi) for peak, _, width in terms]
    assert charges == pytest.approx([26e-15, 13e-15], rel=1e-6)


# ---------------------------------------------------------------- effective ISF

def test_effective_isf_follows_the_topology():
    isf = {"outp": np.array([1.0, 2.0]), "outn": np.array([0.5, -1.0]), "tail": np.array([0.1, 0.2])}
    zero, one = np.zeros(2), np.ones(2)
    floating = {"p": one, "n": one, "d": one, "t": zero}
    assert vco_noise.effective_isf(floating, isf) == pytest.approx(isf["outp"] - isf["outn"])
    single = {"p": one, "n": zero, "d": one / 2, "t": zero}
    assert vco_noise.effective_isf(single, isf) == pytest.approx(isf["outp"])
    pair = {"p": zero, "n": one, "d": one / 2, "t": one}
    assert vco_noise.effective_isf(pair, isf) == pytest.approx(isf["outn"] - isf["tail"])


def test_generators_skip_device_totals():
    names = ["frequency", "onoise_spectrum", "onoise_r.xcoil.r1", "onoise_r.xcoil.r1_thermal",
             "onoise.m.xvco.xmt.msky130_fd_pr__nfet_01v8", "onoise.m.xvco.xmt.msky130_fd_pr__nfet_01v8.id"]
    assert set(vco_noise.generators(names)) == {"r.xcoil.r1_thermal", "m.xvco.xmt.msky130_fd_pr__nfet_01v8.id"}
    assert vco_noise.source_of("r.xvar.xdrawn.x12.x0.rbody_thermal") == "line_varactor_bias"
    assert vco_noise.source_of("r.xvar.rgap_thermal") == "varactor"
    assert vco_noise.source_of("rctrl_thermal") is None
    with pytest.raises(spicerun.SimulationError):
        vco_noise.source_of("m.xdiv.xm1.msky130_fd_pr__nfet_01v8.id")


# ---------------------------------------------------------------- inputs that must fail

def sources(freqs, unit="rad^2/Hz", values=1e-12):
    return {name: phase_noise.spectrum(freqs, np.full(len(freqs), values), unit) for name in phase_noise.SOURCES}


def test_complete_sources_pass():
    freqs = np.array([1e4, 1e6, 6.25e7])
    table = phase_noise.source_table(sources(freqs), freqs)
    assert set(table) == set(phase_noise.SOURCES)


def test_a_missing_source_fails():
    freqs = np.array([1e4, 1e6])
    given = sources(freqs)
    del given["bank"]
    with pytest.raises(spicerun.SimulationError, match="missing bank"):
        phase_noise.source_table(given, freqs)


def test_a_source_in_dbc_fails():
    freqs = np.array([1e4, 1e6])
    given = sources(freqs)
    given["coil"] = phase_noise.spectrum(freqs, [-90.0, -130.0], "dBc/Hz")
    with pytest.raises(spicerun.SimulationError, match="dBc/Hz"):
        phase_noise.source_table(given, freqs)
    # dBc values that claim to be rad^2/Hz
    given["coil"] = phase_noise.spectrum(freqs, [-90.0, -130.0], "rad^2/Hz")
    with pytest.raises(spicerun.SimulationError, match="positive"):
        phase_noise.source_table(given, freqs)


def test_a_voltage_where_a_current_is_expected_fails():
    volts = phase_noise.spectrum([1e6], [4e-9], "V/rtHz")
    with pytest.raises(spicerun.SimulationError, match="V/rtHz"):
        phase_noise.white_phase_noise(0.7, volts, 1e-12, [1e6])
    amps = phase_noise.spectrum([1e4, 1e8], [1e-12, 1e-12], "A/rtHz")
    with pytest.raises(spicerun.SimulationError, match="A/rtHz"):
        phase_noise.line_phase_noise(amps, 1e8, [1e6])


def test_an_unknown_unit_or_short_spectrum_fails():
    with pytest.raises(spicerun.SimulationError):
        phase_noise.spectrum([1e6], [1.0], "furlongs")
    density = phase_noise.spectrum([1e5, 1e7], [1e-9, 1e-9], "V/rtHz")
    with pytest.raises(spicerun.SimulationError, match="outside"):
        phase_noise.line_phase_noise(density, 1e8, [1e4, 1e6])


# ---------------------------------------------------------------- ideal tank
# The values of tests/cases/ideal_tank.spice

TANK_C   = 1e-12
TANK_L   = 1.58314e-9
TANK_R   = 1e3
SWING_V  = 1.0
KELVIN   = 300.15
KICKS    = 32


@pytest.fixture
def corner(tmp_path, monkeypatch):
    for key, value in {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": tmp_path / "cells.spice",
                       "SIGNOFF_DIR": tmp_path, "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8",
                       "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(key, str(value))
    return tmp_path


def tank_isf(charge_share):
    """Kick the ideal tank; its ISF's Fourier series in rad/C and its swing."""
    period = 2 * math.pi * math.sqrt(TANK_L * TANK_C)
    cycles = vco_noise.RECOVERY_CYCLES + vco_noise.WINDOW_CYCLES + vco_noise.GUARD_CYCLES
    times = vco_noise.kick_times(15e-9, KICKS, cycles * period, period)
    charge = charge_share * TANK_C * SWING_V
    charges = np.array([charge if k % 2 == 0 else charge / 2 for k in range(KICKS)])
    name = f"tank{round(charge_share * 1000):03d}"
    folder = spicerun.run_folder(name)
    (folder / "kicks.spice").write_text(vco_noise.kick_source("bkick", "tank", "0", times, charges))
    stop = times[-1] + (cycles + 2) * period
    text = spicerun.set_params((CASES / "ideal_tank.spice").read_text(), {"stop": f"{stop * 1e9:.3f}n"})
    _, folder, _ = spicerun.run(name, text)
    waves = measure.read_wrdata(folder / "tank.txt", ["v(tank)"], min_rows=1000)
    time, tank = waves["time"], waves["v(tank)"]
    crossings, numbers = phase_noise.crossing_index(measure.crossings(time, tank, 0.0),
                                                    measure.crossings(time, tank, 0.0, rising=False))
    phases, shifts, _ = phase_noise.kick_shifts(crossings, numbers, times, vco_noise.WINDOW_CYCLES * period,
                                                vco_noise.RECOVERY_CYCLES * period,
                                                vco_noise.GUARD_CYCLES * period)
    fit = phase_noise.unsmeared(phase_noise.fourier_fit(phases, shifts / charges, vco_noise.ISF_HARMONICS),
                                vco_noise.KICK_WIDTH_S, 1 / period)
    settled = (time > 10e-9) & (time < times[0] - period)
    return fit, (tank[settled].max() - tank[settled].min()) / 2


def tank_density(level, offsets, orders, f0):
    """Short-circuit noise of the tank held at level, at the offsets and at the harmonics of f0, in A/rtHz."""
    name = f"hold{round(level * 1000) + 2000:04d}"
    text = spicerun.set_params((CASES / "ideal_tank_noise.spice").read_text(), {"level": f"{level:.6f}"})
    _, folder, _ = spicerun.run(name, text)
    head, *rows = (folder / "tank_noise.txt").read_text().split("\n")
    names = head.split()
    table = np.array([[float(word) for word in row.split()] for row in rows if row.strip()])
    freqs, values = table[:, 0], table[:, names.index("onoise_spectrum")]
    density = phase_noise.spectrum(freqs, values, "A/rtHz")
    low = phase_noise.at_offsets(density, "A/rtHz", "tank", offsets)
    return low, {order: phase_noise.at_offsets(density, "A/rtHz", "tank", [order * f0])[0] for order in orders}


def test_ideal_tank_against_closed_form(corner):
    fit, amplitude = tank_isf(0.02)
    q_max = TANK_C * amplitude
    gamma_rms = phase_noise.series_rms(fit) * q_max
    gamma_dc = fit[0].real * q_max
    assert amplitude == pytest.approx(SWING_V, rel=0.01)
    assert gamma_rms == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert abs(gamma_dc) < 0.005

    # the same ISF with half the charge
    half, _ = tank_isf(0.01)
    assert phase_noise.series_rms(half) == pytest.approx(phase_noise.series_rms(fit), rel=0.005)

    # frozen at 16 phases
    phases = 2 * math.pi * np.arange(vco_noise.PHASES) / vco_noise.PHASES
    offsets = np.array([1e5, 1e6, 1e7])
    f0 = 1 / (2 * math.pi * math.sqrt(TANK_L * TANK_C))
    orders = range(1, vco_noise.HARMONICS + 1)
    low, densities = [], {order: [] for order in orders}
    for phase in phases:
        values, harmonics = tank_density(amplitude * math.cos(phase), offsets, orders, f0)
        low.append(values)
        for order in orders:
            densities[order].append(harmonics[order])
    isf = phase_noise.series_value(fit, phases)
    rate = phase_noise.rate_density(isf, densities, np.array(low))
    s_phi = phase_noise.phase_from_rate(rate, offsets)

    # Leeson's and Hajimiri's forms agree for a sinusoidal swing. The limiter's
    # third harmonic is about 0.5 % of the swing and the kicks' scatter about
    # the fit under 0.5 %, so Gamma_rms is good to 1 % and L to 2 %, 0.1 dB.
    expected = phase_noise.BOLTZMANN * KELVIN / (TANK_R * TANK_C ** 2 * amplitude ** 2 * (2 * math.pi * offsets) ** 2)
    assert phase_noise.dbc(s_phi) == pytest.approx(10 * np.log10(expected), abs=0.1)

