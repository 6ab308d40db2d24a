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
import stress  # noqa: E402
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


# ---------------------------------------------------------------- band change

def creep(time):
    return -2e12 * time


def test_band_change_settles_at_its_known_time_under_the_reference_drift():
    change = edges(lambda time: creep(time) + (exponential(-6e6, 40e-9, 300e-9)(time) if time >= 300e-9 else 0.0),
                   0, 900e-9)
    reference = edges(creep, 0, 900e-9)
    corrected = vco_settle.drift_removed(change, reference, 300e-9, 900e-9)
    settle, final = vco_settle.settling_time(corrected, 300e-9, 900e-9)
    assert settle == pytest.approx(40e-9 * math.log(6e6 / 0.5e6), abs=6e-9)
    with pytest.raises(spicerun.SimulationError, match="still moving"):
        vco_settle.settling_time(change, 300e-9, 900e-9)


def test_drift_removal_keeps_a_steady_run():
    steady = edges(lambda time: 0.0, 0, 400e-9)
    corrected = vco_settle.drift_removed(steady, steady, 0, 400e-9)
    _, freqs = vco_settle.window_frequencies(corrected, 20)
    assert freqs == pytest.approx(FREQ, abs=0.01e6)


def test_drift_removal_without_a_covering_reference_fails():
    run = edges(lambda time: 0.0, 0, 400e-9)
    with pytest.raises(spicerun.SimulationError, match="does not cover"):
        vco_settle.drift_removed(run, [], 0, 400e-9)
    with pytest.raises(spicerun.SimulationError, match="does not cover"):
        vco_settle.drift_removed(run, edges(lambda time: 0.0, 0, 200e-9), 0, 400e-9)


def test_band_settling_in_both_orders():
    def two_changes(first, second):
        def offset(time):
            if time < 300e-9:
                return 0.0
            if time < 900e-9:
                return 40e6 + exponential(-8e6, first, 300e-9)(time)
            return exponential(8e6, second, 900e-9)(time)
        return edges(offset, 0, 1500e-9)

    reference = edges(lambda time: 0.0, 0, 1500e-9)
    names = ["8 to 4", "4 to 8"]
    for first, second, slow in ((60e-9, 30e-9, "8 to 4"), (30e-9, 60e-9, "4 to 8")):
        settled = vco_settle.band_settling(two_changes(first, second), [reference, reference], [300e-9, 900e-9],
                                           1500e-9, names)
        times = {name: value[0] for name, value in settled.items()}
        assert vco_settle.worst(times)[0] == slow
        assert times[slow] == pytest.approx(60e-9 * math.log(8e6 / 0.5e6), abs=6e-9)
        assert settled["8 to 4"][1] - settled["4 to 8"][1] == pytest.approx(40e6, abs=0.1e6)


def test_band_settling_with_a_missing_change_or_reference_fails():
    reference = edges(lambda time: 0.0, 0, 1500e-9)
    names = ["8 to 4", "4 to 8"]
    with pytest.raises(spicerun.SimulationError, match="1 band changes"):
        vco_settle.band_settling(reference, [reference, reference], [300e-9], 1500e-9, names)
    with pytest.raises(spicerun.SimulationError, match="1 reference runs"):
        vco_settle.band_settling(reference, [reference], [300e-9, 900e-9], 1500e-9, names)


def test_each_change_takes_the_drift_of_its_own_band():
    def changed(time):
        if 300e-9 <= time < 900e-9:
            return 40e6 - 1e12 * time
        return -2e12 * time

    runs = [edges(changed, 0, 1500e-9), edges(lambda time: -1e12 * time, 0, 1500e-9),
            edges(lambda time: -2e12 * time, 0, 1500e-9)]
    names = ["8 to 4", "4 to 8"]
    settled = vco_settle.band_settling(runs[0], runs[1:], [300e-9, 900e-9], 1500e-9, names)
    assert max(value[0] for value in settled.values()) < 6e-9
    with pytest.raises(spicerun.SimulationError, match="still moving"):
        vco_settle.band_settling(runs[0], runs[:0:-1], [300e-9, 900e-9], 1500e-9, names)


def result(bands, changes):
    return {"bands": bands, "edges": [], "changes": changes, "end": 1.5e-6, "forward": (0.1, "x", "db"), "cpu": 1.0}


def test_band_change_runs_out_of_order_or_changing_fail():
    with pytest.raises(spicerun.SimulationError, match="not"):
        vco_settle.band_change([result((8, 4), [0.3e-6, 0.9e-6]), result((8, 8), []), result((4, 4), [])])
    with pytest.raises(spicerun.SimulationError, match="held in band 4 changed"):
        vco_settle.band_change([result((8, 4), [0.3e-6, 0.9e-6]), result((4, 4), [0.3e-6]), result((8, 8), [])])


def test_change_times_group_the_bits():
    time = np.linspace(0, 2e-6, 20001)
    falling = np.where((time > 0.3e-6) & (time < 0.9e-6), 0.0, 1.8)
    rising = np.where((time > 0.3002e-6) & (time < 0.9001e-6), 1.8, 0.0)
    assert vco_settle.change_times(time, [falling, rising, np.zeros_like(time)], 0.9) == \
        pytest.approx([0.30005e-6, 0.89995e-6], abs=1e-10)
    assert vco_settle.change_times(time, [np.zeros_like(time)], 0.9) == []


# ---------------------------------------------------------------- junction forward bias

def device(name, kind, drain, source, body):
    return stress.Device(name, kind, {"d": drain, "g": "gate", "s": source, "b": body})


def test_forward_bias_of_both_kinds():
    devices = [device("xbank.xms3", "n", "xbank.xp3", "xbank.xn3", "vss"),
               device("xbank.xme3", "p", "xbank.pb3", "xbank.vplate", "vdd")]
    lows = {"xp3": -0.42, "xn3": -0.1, "vss": 0.0, "pb3": 0.0, "vplate": 1.0, "vdd": 1.8}
    highs = {"xp3": 1.7, "xn3": 1.7, "vss": 0.0, "pb3": 1.95, "vplate": 1.1, "vdd": 1.8}
    assert vco_settle.junction_forward(devices, lows, highs) == (pytest.approx(0.42), "xbank.xms3", "db")
    assert vco_settle.junction_forward(devices[::-1], lows, highs)[1] == "xbank.xms3"
    highs["pb3"] = 2.4
    assert vco_settle.junction_forward(devices, lows, highs) == (pytest.approx(0.6), "xbank.xme3", "db")
    assert vco_settle.junction_forward(devices[::-1], lows, highs)[0] == pytest.approx(0.6)


def test_reverse_bias_reads_negative():
    devices = [device("xbank.xms0", "n", "xbank.xp0", "xbank.xn0", "vss")]
    lows = {"xp0": 0.5, "xn0": 0.6, "vss": 0.0}
    highs = {"xp0": 1.7, "xn0": 1.7, "vss": 0.0}
    assert vco_settle.junction_forward(devices, lows, highs)[0] == pytest.approx(-0.5)


def test_forward_bias_with_a_missing_node_fails():
    devices = [device("xbank.xms3", "n", "xbank.xp3", "xbank.xn3", "vss")]
    with pytest.raises(spicerun.SimulationError, match="xbank.xn3"):
        vco_settle.junction_forward(devices, {"xp3": 0.0, "vss": 0.0}, {"xp3": 1.0, "xn3": 1.0, "vss": 0.0})
    with pytest.raises(spicerun.SimulationError):
        vco_settle.junction_forward([], {}, {})
