# ============================================================================
# test_vco_settle.py        checks of the oscillator settling measurement
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import spicerun  # noqa: E402
import vco_settle  # noqa: E402

FREQ = 4e9


def edges(offset, start, stop):
    """Rising edges of an oscillator at FREQ plus offset(time), from the phase integrated on a fine grid."""
    time = np.arange(start, stop, 1e-12)
    freq = FREQ + np.array([offset(t) for t in time])
    phase = np.concatenate([[0.0], np.cumsum((freq[1:] + freq[:-1]) / 2 * np.diff(time))])
    whole = np.arange(1, int(phase[-1]))
    return np.interp(whole, phase, time)


def exponential(size, tau, begin):
    return lambda time: size * math.exp(-(time - begin) / tau) if time >= begin else size


# ---------------------------------------------------------------- known answer

def test_exponential_settles_at_its_known_time():
    rising = edges(exponential(8e6, 60e-9, 100e-9), 0, 900e-9)
    settle, final = vco_settle.settling_time(rising, 100e-9, 900e-9)
    assert settle == pytest.approx(60e-9 * math.log(8e6 / 0.5e6), abs=6e-9)
    assert final == pytest.approx(FREQ, abs=0.05e6)


def test_falling_exponential_settles_alike():
    rising = edges(exponential(-8e6, 60e-9, 100e-9), 0, 900e-9)
    settle, final = vco_settle.settling_time(rising, 100e-9, 900e-9)
    assert settle == pytest.approx(60e-9 * math.log(8e6 / 0.5e6), abs=6e-9)


def test_band_is_half_a_megahertz():
    rising = edges(exponential(8e6, 60e-9, 0), 0, 800e-9)
    settle, _ = vco_settle.settling_time(rising, 0, 800e-9, band=1e6)
    assert settle == pytest.approx(60e-9 * math.log(8), abs=6e-9)


def test_window_frequency():
    ends, freqs = vco_settle.window_frequencies(edges(lambda time: 0.0, 0, 50e-9), 20)
    assert freqs == pytest.approx(FREQ, rel=1e-6)
    assert np.diff(ends) == pytest.approx(5e-9, rel=1e-4)


# ---------------------------------------------------------------- runs that fail

def test_never_settling_signal_fails():
    rising = edges(lambda time: 3e6 * math.sin(2 * math.pi * time / 300e-9), 0, 900e-9)
    with pytest.raises(spicerun.SimulationError):
        vco_settle.settling_time(rising, 0, 900e-9)


def test_run_stopped_before_settling_fails():
    rising = edges(exponential(8e6, 300e-9, 0), 0, 600e-9)
    with pytest.raises(spicerun.SimulationError):
        vco_settle.settling_time(rising, 0, 600e-9)


def test_settling_near_the_end_fails():
    rising = edges(lambda time: 4e6 if time < 500e-9 else 0.0, 0, 700e-9)
    with pytest.raises(spicerun.SimulationError):
        vco_settle.settling_time(rising, 0, 700e-9)


def test_missing_edges_fail():
    with pytest.raises(spicerun.SimulationError):
        vco_settle.settling_time([], 0, 1e-6)
    with pytest.raises(spicerun.SimulationError):
        vco_settle.settling_time(edges(lambda time: 0.0, 0, 50e-9), 0, 50e-9)


# ---------------------------------------------------------------- worst

def test_worst_in_both_orders():
    assert vco_settle.worst({"good": 120e-9, "step": 80e-9}) == ("good", 120e-9)
    assert vco_settle.worst({"good": 80e-9, "step": 120e-9}) == ("step", 120e-9)


def test_worst_of_a_missing_time_fails():
    with pytest.raises(spicerun.SimulationError):
        vco_settle.worst({"good": 120e-9, "step": None})
    with pytest.raises(spicerun.SimulationError):
        vco_settle.worst({})


# ---------------------------------------------------------------- stop after the ctrl step

def test_run_with_room_after_the_step_needs_no_rerun():
    assert vco_settle.longer_stop([2.18e-6], [2.78e-6], 3.1e-6) is None
    assert vco_settle.longer_stop([1.63e-6], [2.23e-6], 3.1e-6) is None


def test_late_good_gives_a_stop_past_the_step():
    # slow_cold: good at 2.465 us, the step at 3.365 us, the run ending at 3.5 us
    assert vco_settle.longer_stop([2.465e-6], [3.365e-6], 3.5e-6) == pytest.approx(4.0e-6)
    assert vco_settle.longer_stop([2.7e-6], [], 3.5e-6) == pytest.approx(4.2e-6)


def test_no_good_or_two_steps_fail():
    with pytest.raises(spicerun.SimulationError, match="good rose 0 times"):
        vco_settle.longer_stop([], [], 3.1e-6)
    with pytest.raises(spicerun.SimulationError, match="stepped 2 times"):
        vco_settle.longer_stop([1.6e-6], [2.2e-6, 2.9e-6], 3.1e-6)
