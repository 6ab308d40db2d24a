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
import spur  # noqa: E402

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


def test_charge_with_too_few_edges_fails():
    time = uneven_time(30e-9, 5e-12)
    edges = 1e-9 + PERIOD * np.arange(3)
    with pytest.raises(measure.WaveformError, match="edges"):
        spur.charge_per_cycle(time, pump_current(time, 1e-15, 1e-15), edges, 4)


# ---------------------------------------------------------------- zero-charge offset

@pytest.mark.parametrize("root", [3.7, -12.3, 0.05])
def test_offset_of_a_straight_charge_curve(root):
    offset, points = spur.zero_charge_offset(lambda x: 0.26e-15 * (x - root))
    assert offset == pytest.approx(root, abs=spur.CLOSE_PS)
    assert len(points) <= 3


def test_offset_of_a_bent_charge_curve():
    def charge(x):
        return 0.26e-15 * (x - 6.0) + 2e-18 * (x - 6.0) ** 3 - 1e-20 * (x - 6.0) ** 4
    offset, _ = spur.zero_charge_offset(charge)
    assert offset == pytest.approx(6.0, abs=spur.CLOSE_PS)


def test_offset_of_a_noisy_charge_curve():
    # a tenth of a femtocoulomb of noise that changes sign every 0.37 ps,
    # as the pump's charge does near zero at ff
    def charge(x):
        return 0.26e-15 * (x - 24.0) + 0.1e-15 * (1 if int(abs(x) / 0.37) % 2 else -1)
    offset, _ = spur.zero_charge_offset(charge)
    assert offset == pytest.approx(24.0, abs=0.5)


def test_offset_search_first_step_goes_towards_zero():
    tried = []

    def charge(x):
        tried.append(x)
        return 0.26e-15 * (x + 4.0)
    spur.zero_charge_offset(charge)
    assert tried[1] < tried[0]


def test_offset_of_a_flat_charge_curve_fails():
    with pytest.raises(ValueError):
        spur.zero_charge_offset(lambda x: 1e-15)


def test_offset_search_stops_after_its_runs():
    # a curve with a step at the root never closes within the tolerance
    with pytest.raises(ValueError, match="runs"):
        spur.zero_charge_offset(lambda x: 1e-15 * (1 if x > 2.0 else -1) + 1e-20 * x, runs=4)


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
