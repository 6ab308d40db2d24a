# ============================================================================
# test_spur.py        checks of the spur and static phase measurement
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402
import spicerun  # noqa: E402
import spur  # noqa: E402
import supply  # noqa: E402

PERIOD = 8e-9


def uneven_time(stop, step, seed=3):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.0, int(3 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


# ---------------------------------------------------------------- tone

def test_tone_amplitude_with_drift_and_harmonics():
    time = uneven_time(60e-9, 10e-12)
    signal = (0.9 + 2e5 * time + 7e-3 * np.sin(2 * np.pi * 125e6 * time + 1.1)
              + 20e-3 * np.sin(2 * np.pi * 250e6 * time) + 5e-3 * np.cos(2 * np.pi * 375e6 * time))
    assert spur.tone_amplitude(time, signal, 125e6, 20e-9, 4) == pytest.approx(7e-3, rel=0.01)


def test_tone_amplitude_of_narrow_pulses():
    # 300 ps pulses of 50 mV once a cycle: the first harmonic of a pulse
    # train is 2 A (w / T) sinc(w / T)
    time = uneven_time(60e-9, 5e-12)
    signal = 0.05 * (((time - 1e-9) % PERIOD) < 300e-12)
    duty = 300e-12 / PERIOD
    expected = 2 * 0.05 * duty * math.sin(math.pi * duty) / (math.pi * duty)
    assert spur.tone_amplitude(time, signal, 125e6, 16e-9, 4) == pytest.approx(expected, rel=0.02)


def test_tone_window_past_the_record_fails():
    time = uneven_time(40e-9, 10e-12)
    with pytest.raises(measure.WaveformError, match="outside"):
        spur.tone_amplitude(time, np.sin(2 * np.pi * 125e6 * time), 125e6, 20e-9, 4)


def test_tone_of_a_garbled_record_fails():
    time = uneven_time(60e-9, 10e-12)
    signal = np.sin(2 * np.pi * 125e6 * time)
    signal[50] = np.inf
    with pytest.raises(measure.WaveformError, match="non-finite"):
        spur.tone_amplitude(time, signal, 125e6, 20e-9, 4)
    with pytest.raises(measure.WaveformError, match="shape"):
        spur.tone_amplitude(time, signal[:-1], 125e6, 20e-9, 4)


# ---------------------------------------------------------------- charge a cycle

def pump_current(time, up_q, down_q, width=200e-12, start=1e-9):
    """An up pulse of up_q and a later down pulse of down_q in every cycle."""
    phase = (time - start) % PERIOD
    up = (phase < width) * up_q / width
    down = ((phase >= width) & (phase < 2 * width)) * down_q / width
    return up - down


def test_charge_a_cycle_is_up_less_down():
    time = uneven_time(60e-9, 5e-12)
    edges = 1e-9 + PERIOD * np.arange(8)
    edges = edges[edges < time[-1]]
    charge, start, stop = spur.charge_per_cycle(time, pump_current(time, 52e-15, 50e-15), edges, 4)
    assert charge == pytest.approx(2e-15, rel=0.05)
    assert stop - start == pytest.approx(4 * PERIOD)
    charge, _, _ = spur.charge_per_cycle(time, pump_current(time, 50e-15, 52e-15), edges, 4)
    assert charge == pytest.approx(-2e-15, rel=0.05)


def lagged_node(time, charge, edges, node_f=0.7e-12, tau=14e-9):
    """Filter current and node voltage when each edge dumps charge on the node's capacitance."""
    current = np.zeros_like(time)
    voltage = 0.9 + np.zeros_like(time)
    for edge in edges:
        after = time >= edge
        current[after] += charge / tau * np.exp(-(time[after] - edge) / tau)
        voltage[after] += charge / node_f * np.exp(-(time[after] - edge) / tau)
    return current, voltage


@pytest.mark.parametrize("charge", [0.5e-15, -0.5e-15])
def test_node_charge_reads_the_pulse_without_its_lag(charge):
    time = uneven_time(15e-9, 5e-12)
    edges = 2e-9 + PERIOD * np.arange(2)
    current, voltage = lagged_node(time, charge, edges)
    into_filter, _, _ = spur.charge_per_cycle(time, current, edges, 1)
    assert abs(into_filter) < 0.6 * abs(charge)
    total, start, stop = spur.node_charge(time, current, voltage, 0.7e-12, edges, 1)
    assert total == pytest.approx(charge, rel=0.01)
    assert (start, stop) == pytest.approx((6e-9, 14e-9))


def test_node_charge_of_a_garbled_voltage_fails():
    time = uneven_time(15e-9, 5e-12)
    edges = 2e-9 + PERIOD * np.arange(2)
    current, voltage = lagged_node(time, 0.5e-15, edges)
    with pytest.raises(measure.WaveformError):
        spur.node_charge(time, current, voltage[:-3], 0.7e-12, edges, 1)
    voltage[40] = np.nan
    with pytest.raises(measure.WaveformError):
        spur.node_charge(time, current, voltage, 0.7e-12, edges, 1)


def test_charge_with_too_few_edges_fails():
    time = uneven_time(30e-9, 5e-12)
    edges = 1e-9 + PERIOD * np.arange(3)
    with pytest.raises(measure.WaveformError, match="edges"):
        spur.charge_per_cycle(time, pump_current(time, 1e-15, 1e-15), edges, 4)


# ---------------------------------------------------------------- zero-charge offset

SLOPE = 0.26e-15             # C a ps, a pump of 260 uA


@pytest.mark.parametrize("root", [3.7, -12.3, 0.05, 64.0])
def test_offset_of_a_straight_charge_curve(root):
    # the charge in the window rises at 0.2 fC a ps, slower than the guess
    offset, points = spur.zero_charge_offset(lambda x: 0.2e-15 * (x - root), SLOPE)
    assert offset == pytest.approx(root, abs=0.01)
    assert len(points) <= 3


def test_offset_of_a_bent_charge_curve():
    def charge(x):
        return 0.26e-15 * (x - 6.0) + 2e-18 * (x - 6.0) ** 3 - 1e-20 * (x - 6.0) ** 4
    offset, _ = spur.zero_charge_offset(charge, SLOPE)
    assert offset == pytest.approx(6.0, abs=0.3)


def test_offset_of_a_noisy_charge_curve():
    # a tenth of a femtocoulomb of noise that changes sign every 0.37 ps,
    # as the pump's charge does near zero at ff
    def charge(x):
        return 0.26e-15 * (x - 24.0) + 0.1e-15 * (1 if int(abs(x) / 0.37) % 2 else -1)
    offset, _ = spur.zero_charge_offset(charge, SLOPE)
    assert offset == pytest.approx(24.0, abs=0.5)


@pytest.mark.parametrize("root", [-4.0, 30.0])
def test_offset_search_first_step_goes_towards_zero(root):
    tried = []

    def charge(x):
        tried.append(x)
        return 0.2e-15 * (x - root)
    spur.zero_charge_offset(charge, SLOPE)
    assert (tried[1] - tried[0]) * (root - tried[0]) > 0
    assert abs(tried[1] - tried[0]) == pytest.approx(abs(root) * 0.2 / 0.26, rel=1e-6)


def test_offset_of_a_flat_charge_curve_fails():
    with pytest.raises(ValueError):
        spur.zero_charge_offset(lambda x: 1e-15, SLOPE)


def test_offset_with_a_wrong_slope_fails():
    with pytest.raises(ValueError, match="slope"):
        spur.zero_charge_offset(lambda x: 0.2e-15 * x, -SLOPE)


def test_offset_search_stops_after_its_runs():
    # a curve with a step at the root never closes within the tolerance
    with pytest.raises(ValueError, match="runs"):
        spur.zero_charge_offset(lambda x: 1e-15 * (1 if x > 2.0 else -1) + 1e-20 * x, SLOPE, runs=3,
                                close_ps=0.1)


@pytest.mark.parametrize("slope, runs", [(0.255e-15, 2), (0.24e-15, 3), (0.28e-15, 3)])
def test_offset_search_stops_once_a_run_lands_close(slope, runs):
    # a root at 50 ps: the second run lands 1.0 ps from it, then 3.8 ps below and above
    offset, points = spur.zero_charge_offset(lambda x: slope * (x - 50.0), SLOPE)
    assert offset == pytest.approx(50.0, abs=0.01)
    assert len(points) == runs


# ---------------------------------------------------------------- first step

@pytest.mark.parametrize("code, amperes", [(0, 125e-6), (29, 270e-6), (31, 280e-6), (32, 285e-6), (63, 595e-6)])
def test_dac_current_in_both_halves(code, amperes):
    assert spur.dac_current(code) == pytest.approx(amperes, rel=1e-12)


@pytest.mark.parametrize("code", [-1, 64, 29.0, "29", None, True])
def test_dac_current_of_a_bad_code_fails(code):
    with pytest.raises(ValueError):
        spur.dac_current(code)


def test_first_slope_from_the_reset_code():
    assert spur.PUMP_A == pytest.approx(270e-6, rel=1e-12)
    assert spur.first_slope("tt") == pytest.approx(1.05 * 270e-18, rel=1e-9)
    assert spur.first_slope("ss") == pytest.approx(0.87 * 270e-18, rel=1e-9)
    assert spur.first_slope("ff") == pytest.approx(270e-18, rel=1e-9)


@pytest.mark.parametrize("root", [-57.4, 56.3])
def test_first_step_lands_close_to_the_zero(root):
    # a tt sample's charge rises 1.06 x 270 uA a ps; the 5-bit guess of
    # 487.5 uA stopped the first step halfway and took a third run
    def charge(x):
        return 1.06 * 270e-18 * (x - root)
    offset, points = spur.zero_charge_offset(charge, spur.first_slope("tt"))
    assert len(points) == 2
    assert abs(points[1][0] - root) < spur.CLOSE_PS
    assert offset == pytest.approx(root, abs=0.01)


# ---------------------------------------------------------------- figures at the zero

def test_pair_is_the_narrowest_bracket_in_either_order():
    points = [(0.0, -3e-15), (10.0, -1e-15), (16.0, 0.2e-15), (40.0, 5e-15)]
    assert measure.nearest_pair(points) == ((10.0, -1e-15), (16.0, 0.2e-15))
    assert measure.nearest_pair(points[::-1]) == ((10.0, -1e-15), (16.0, 0.2e-15))


def test_pair_without_a_bracket_is_the_two_smallest():
    points = [(0.0, -3e-15), (10.0, -1e-15), (12.0, -0.5e-15)]
    assert sorted(measure.nearest_pair(points)) == [(10.0, -1e-15), (12.0, -0.5e-15)]


def test_values_carried_to_the_zero():
    # phase rises 1 ps a ps, and a tone phasor changes linearly
    points = [(0.0, -3e-15), (10.0, -1e-15), (16.0, 0.2e-15)]
    phase = {0.0: -6.6e-12, 10.0: 3.4e-12, 16.0: 9.4e-12}
    tone = {x: (0.09 + 0.01j) * 1e-3 + (0.02 + 0.07j) * 1e-3 * (x - 15.0) for x, _ in points}
    assert spur.at_zero(points, phase, 15.0) == pytest.approx(8.4e-12, abs=1e-16)
    assert abs(spur.at_zero(points, tone, 15.0)) == pytest.approx(abs(0.09 + 0.01j) * 1e-3, rel=1e-9)
    assert spur.at_zero(points[::-1], phase, 15.0) == pytest.approx(8.4e-12, abs=1e-16)


def test_values_from_one_point_fail():
    with pytest.raises(ValueError):
        spur.at_zero([(3.0, 0.1e-15)], {3.0: 1e-12}, 3.0)
    with pytest.raises(KeyError):
        spur.at_zero([(3.0, 0.1e-15), (5.0, 0.3e-15)], {3.0: 1e-12}, 3.0)


def test_tone_phasor_follows_the_phase():
    time = uneven_time(60e-9, 10e-12)
    start = 20e-9
    signal = 0.9 + 7e-3 * np.cos(2 * np.pi * 125e6 * (time - start) - 0.6)
    phasor = spur.tone_phasor(time, signal, 125e6, start, 4)
    assert abs(phasor) == pytest.approx(7e-3, rel=0.01)
    assert np.angle(phasor) == pytest.approx(-0.6, abs=0.01)


# ---------------------------------------------------------------- operating point

SAMPLE_4_LOG = """Warning: redefinition of .subckt sky130_fd_sc_hd__inv_1, ignored
Warning: singular matrix:  check node q.xbias.xq2f.qsky130_fd_pr__pnp_05v5_w0p68l0p68#emitter

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

Note: Compatibility modes selected: hs a
Note: Simulation executed from .control section
""".splitlines()


def test_singular_matrix_that_gmin_stepping_recovers():
    assert spur.singular_recovered(SAMPLE_4_LOG) == 1
    assert spur.singular_recovered(SAMPLE_4_LOG[:2] + SAMPLE_4_LOG[1:]) == 2
    assert spur.singular_recovered([line for line in SAMPLE_4_LOG if "singular" not in line]) == 0


def test_singular_matrix_without_a_converged_point_fails():
    unrecovered = [line for line in SAMPLE_4_LOG if "completed" not in line]
    with pytest.raises(spicerun.SimulationError, match="singular"):
        spur.singular_recovered(unrecovered)
    # a convergence note ahead of the warning does not cover it
    reordered = [SAMPLE_4_LOG[4], SAMPLE_4_LOG[1], SAMPLE_4_LOG[3]]
    with pytest.raises(spicerun.SimulationError):
        spur.singular_recovered(reordered)


# ---------------------------------------------------------------- band search

def bank(top_hz, step_hz=40e6):
    """Bands with the same capacitance a code, top_hz at code 0, step_hz at 4 GHz."""
    unit = 2 * step_hz / 4e9 * 4e9 ** -2
    return lambda code: (top_hz ** -2 + unit * code) ** -0.5


class Bank:
    def __init__(self, curve):
        self.curve = curve
        self.calls = []

    def frequency(self, code, volts=None):
        self.calls.append(code)
        return self.curve(code)

    def frequencies(self, pairs):
        return [self.frequency(*pair) for pair in pairs]


def binary_search_band(curve, target=4.0e9):
    """The calibration's four binary steps and neighbour compare, run on every code asked."""
    code = 0
    for bit in reversed(range(4)):
        if curve(code | 1 << bit) >= target:
            code |= 1 << bit
    candidates = [code] + ([code + 1] if code < 15 else [])
    return min(candidates, key=lambda candidate: (abs(curve(candidate) - target), candidate))


@pytest.mark.parametrize("top_hz", np.linspace(3.95e9, 4.75e9, 41))
@pytest.mark.parametrize("step_hz", [30e6, 44e6, 60e6])
def test_band_as_the_binary_search_keeps_it(top_hz, step_hz):
    curve = bank(top_hz, step_hz)
    band, found = supply.nearest_band(Bank(curve).frequency)
    assert band == binary_search_band(curve)
    assert len(found) <= 4


def test_band_search_takes_two_runs_when_the_start_brackets():
    # the target lies between codes 5 and 6 in the first case, 4 and 5 in the second
    for top_hz, band in [(4.245e9, 6), (4.18e9, 4)]:
        tuner = Bank(bank(top_hz))
        assert supply.nearest_band(tuner.frequency)[0] == band
        assert tuner.calls[0] == supply.BAND_START
        assert len(tuner.calls) == 2


def test_band_tie_keeps_the_lower_code():
    frequencies = {code: 4.2e9 - 40e6 * code for code in range(16)}
    frequencies = {code: hz + 20e6 for code, hz in frequencies.items()}
    # codes 5 and 6 lie 20 MHz either side of 4 GHz
    assert supply.nearest_band(frequencies.get)[0] == 5


def test_band_at_the_ends():
    assert supply.nearest_band(bank(3.98e9))[0] == 0
    assert supply.nearest_band(bank(4.8e9))[0] == 15


def test_band_frequencies_rising_with_the_code_fail():
    with pytest.raises(ValueError):
        supply.nearest_band(lambda code: 3.9e9 + 40e6 * code)


def test_band_of_a_dead_oscillator_fails():
    with pytest.raises(ValueError):
        supply.nearest_band(lambda code: 0.0)
    with pytest.raises(ValueError):
        supply.nearest_band(lambda code: float("nan"))


# ---------------------------------------------------------------- lock point

class Control:
    """Frequency and capacitance against vctrl in one band."""

    def __init__(self, lock_v, gain, bend=0.0):
        self.lock_v, self.gain, self.bend = lock_v, gain, bend
        self.calls = []

    def frequency(self, volts):
        return 4e9 + self.gain * (volts - self.lock_v) + self.bend * (volts - self.lock_v) ** 2

    def __call__(self, volts):
        self.calls.append(volts)
        return self.frequency(volts), 0.7e-12 - 0.3e-12 * (volts - self.lock_v)


@pytest.mark.parametrize("lock_v, gain", [(0.936, 153e6), (0.852, 152e6), (0.55, 90e6), (1.3, 210e6)])
def test_lock_point_of_a_straight_curve(lock_v, gain):
    control = Control(lock_v, gain)
    volts, slope, farad = spur.lock_point(control, supply.TAP_V, control.frequency(supply.TAP_V))
    assert volts == pytest.approx(lock_v, abs=1e-6)
    assert slope == pytest.approx(gain, rel=1e-6)
    centre = (control.calls[-1] + control.calls[-2]) / 2
    assert farad == pytest.approx(0.7e-12 - 0.3e-12 * (centre - lock_v), rel=1e-6)
    assert abs(centre - lock_v) * gain <= supply.LOCK_CLOSE_HZ
    assert max(control.calls[-2:]) - min(control.calls[-2:]) == pytest.approx(spur.GAIN_SPAN_V, abs=1e-5)


def test_lock_point_near_the_guess_takes_two_runs():
    control = Control(0.936, 153e6)
    spur.lock_point(control, supply.TAP_V, control.frequency(supply.TAP_V))
    assert len(control.calls) == 2


def test_lock_point_whose_first_run_lands_on_the_tap():
    # 3.99625 GHz at the tap puts the first run back on the tap (spur bench, ss sample 1)
    lock_v = round(supply.TAP_V, 5) + spur.GAIN_SPAN_V / 2
    control = Control(lock_v, spur.GAIN_GUESS)
    volts, slope, _ = spur.lock_point(control, supply.TAP_V, control.frequency(supply.TAP_V))
    assert control.calls[0] == pytest.approx(supply.TAP_V, abs=1e-5)
    assert volts == pytest.approx(lock_v, abs=1e-6)
    assert slope == pytest.approx(spur.GAIN_GUESS, rel=1e-6)


def test_lock_point_of_a_bent_curve():
    # a chord 50 mV long misses a parabola by bend (span / 2)^2 at most
    control = Control(0.6, 120e6, bend=200e6)
    volts, slope, _ = spur.lock_point(control, supply.TAP_V, control.frequency(supply.TAP_V))
    assert abs(control.frequency(volts) - 4e9) <= 200e6 * (spur.GAIN_SPAN_V / 2) ** 2 * 1.01
    centre = (control.calls[-1] + control.calls[-2]) / 2
    assert slope == pytest.approx(120e6 + 2 * 200e6 * (centre - 0.6), rel=1e-3)


def test_lock_point_out_of_reach_fails():
    control = Control(1.9, 100e6)
    with pytest.raises(ValueError, match="range"):
        spur.lock_point(control, supply.TAP_V, control.frequency(supply.TAP_V))


def test_lock_point_of_a_flat_curve_fails():
    with pytest.raises(ValueError):
        spur.lock_point(lambda volts: (3.95e9, 0.7e-12), supply.TAP_V, 3.95e9)


# ---------------------------------------------------------------- spur and phase

def test_spur_of_the_plan_budget():
    assert spur.spur_dbc(150e6, 13e-3) == pytest.approx(20 * math.log10(150e6 * 13e-3 / 250e6), abs=1e-9)
    assert spur.spur_dbc(150e6, 13e-3) == pytest.approx(-42.15, abs=0.01)
    assert spur.spur_dbc(150e6, 26e-3) - spur.spur_dbc(150e6, 13e-3) == pytest.approx(6.02, abs=0.01)


def test_spur_of_a_missing_tone_fails():
    with pytest.raises(ValueError):
        spur.spur_dbc(150e6, 0.0)
    with pytest.raises(ValueError):
        spur.spur_dbc(-150e6, 13e-3)


@pytest.mark.parametrize("lag", [23e-12, -23e-12])
def test_static_phase_keeps_its_sign(lag):
    ref = 1e-9 + PERIOD * np.arange(8)
    fb = ref + lag + 1e-12 * np.array([3, -1, 2, 0, 0, 0, 0, 0])
    assert spur.static_phase(ref, fb, 4) == pytest.approx(lag, abs=1e-15)


def test_static_phase_without_feedback_fails():
    ref = 1e-9 + PERIOD * np.arange(8)
    with pytest.raises(measure.WaveformError):
        spur.static_phase(ref, np.array([]), 4)
