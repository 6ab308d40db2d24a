# ============================================================================
# test_loop_check.py        checks of the transistor check's figures
# ============================================================================

import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import loop  # noqa: E402
import measure  # noqa: E402

VDD        = 1.8
T_REF      = 8e-9
COPY_UNTIL = 6e-9
FIRST_REF  = 9e-9
GRID       = 1e-12
RAMP       = 40e-12
PUMP       = 100e-6
SUPPLY_MA  = 12.5


def square(rising, stop, time):
    """Logic wave of half duty with linear edges, rising at the given times."""
    wave = np.zeros_like(time)
    for edge in rising:
        up = np.clip((time - edge) / RAMP + 0.5, 0, 1)
        down = np.clip((time - edge - T_REF / 2) / RAMP + 0.5, 0, 1)
        wave += VDD * (up - down)
    return wave


def record(errors, ratio=32, signs=None):
    """Check waveforms with fb late by errors[k] at reference edge k, and the pump's current."""
    errors = np.asarray(errors, dtype=float)
    signs = np.ones(len(errors)) if signs is None else np.asarray(signs, dtype=float)
    stop = FIRST_REF + (len(errors) + 0.5) * T_REF
    time = np.arange(0.0, stop, GRID)
    ref_rise = FIRST_REF + T_REF * np.arange(len(errors))
    fb_rise = ref_rise + errors
    # the output is coherent with fb, ratio cycles in every feedback period
    ends = np.concatenate(([fb_rise[0] - 2 * T_REF], fb_rise, [fb_rise[-1] + 2 * T_REF]))
    periods = np.interp(time, ends, np.arange(-1, len(fb_rise) + 1))
    out = np.sin(2 * np.pi * ratio * periods + 0.3)

    # pump: fb late gives up current from ref to fb, fb early gives down current from fb to ref
    current = np.zeros_like(time)
    for ref, fb, sign in zip(ref_rise, fb_rise, signs):
        start, end = min(ref, fb), max(ref, fb)
        current[(time >= start) & (time < end)] = sign * PUMP * np.sign(fb - ref)

    return {
        "time": time,
        "v(ref)": square(ref_rise, stop, time),
        "v(fb)": square(fb_rise, stop, time),
        "v(clk_p)": 0.9 + 0.3 * out,
        "v(clk_n)": 0.9 - 0.3 * out,
        "i(vdd)": np.full_like(time, -SUPPLY_MA * 1e-3),
        "v(vdd)": np.full_like(time, VDD),
        "i(v.xpll.vcheck_cp)": current,
    }


ERRORS = [60e-12, -45e-12, 35e-12, -25e-12, 5e-12, 80e-12, -70e-12, 30e-12, -40e-12, 50e-12]


def test_known_answer():
    counts, signs, power, errors = loop.check_figures(record(ERRORS), COPY_UNTIL, VDD, 20e-12)
    assert counts == [32] * (len(ERRORS) - 1)
    assert signs == [True] * 9
    assert power == pytest.approx(SUPPLY_MA * 1e-3 * VDD, rel=1e-6)
    assert np.allclose(errors, ERRORS, atol=0.5e-12)


def test_wrong_sign_counted_in_either_direction():
    for flipped in (0, 1):
        signs = np.ones(len(ERRORS))
        signs[flipped] = -1
        _, judged, _, _ = loop.check_figures(record(ERRORS, signs=signs), COPY_UNTIL, VDD, 20e-12)
        assert judged.count(False) == 1
        assert judged.index(False) == flipped


def test_dead_band_leaves_small_errors_out():
    _, judged, _, _ = loop.check_figures(record(ERRORS), COPY_UNTIL, VDD, 50e-12)
    assert len(judged) == sum(abs(error) >= 50e-12 for error in ERRORS)


def test_other_ratio_seen():
    counts, _, _, _ = loop.check_figures(record(ERRORS, ratio=31), COPY_UNTIL, VDD, 20e-12)
    assert min(counts) == max(counts) == 31


def test_stopped_feedback_fails():
    data = record(ERRORS)
    data["v(fb)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.WaveformError):
        loop.check_figures(data, COPY_UNTIL, VDD, 20e-12)


# ---------------------------------------------------------------- run slots

def test_slots_hold_runs_to_their_count_and_pass_results_back():
    running, most = [0], [0]
    guard = threading.Lock()

    def fake_run(name, value):
        with guard:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.01)
        with guard:
            running[0] -= 1
        return name, value

    slots = loop.spicerun.Slots(2, fake_run, loop.URGENT)
    with ThreadPoolExecutor(max_workers=6) as pool:
        results = list(pool.map(lambda index: slots.run("settle" if index == 3 else f"band{index:02d}", index), range(6)))
    assert most[0] == 2
    assert results[3] == ("settle", 3)
    assert [value for _, value in results] == list(range(6))


# ---------------------------------------------------------------- held frequency

def held_record(ghz, armed_at=2.5e-9, first_fb=3e-9, cycles=4):
    """fb every 32 output cycles of a clock at ghz, armed from armed_at, vctrl a ramp."""
    period = 32 / (ghz * 1e9)
    stop = first_fb + (cycles + 0.5) * period
    time = np.arange(0.0, stop, GRID)
    fb_rise = first_fb + period * np.arange(cycles)
    out = np.sin(2 * np.pi * ghz * 1e9 * (time - first_fb) + 0.3)
    return {
        "time": time,
        "v(fb)": square(fb_rise, stop, time),
        "v(armed)": np.where(time > armed_at, 1.0, 0.0),
        "v(clk_p)": 0.9 + 0.3 * out,
        "v(clk_n)": 0.9 - 0.3 * out,
        "v(vctrl)": 0.5 + 1e7 * time,
    }, fb_rise


def test_held_frequency_known_answer():
    data, fb_rise = held_record(3.99)
    edges = loop.regular_edges(data, VDD, "test")
    assert edges == pytest.approx(fb_rise, abs=2e-12)
    ghz, volts = loop.held_frequency(data, edges[0], edges[1])
    assert ghz == pytest.approx(3.99, rel=1e-4)
    assert volts == pytest.approx(0.5 + 1e7 * (edges[0] + edges[1]) / 2, abs=2e-3)


def test_edges_before_the_copy_left_out():
    data, fb_rise = held_record(4.01, armed_at=fb_rise_gap(4.01))
    edges = loop.regular_edges(data, VDD, "test")
    assert edges[0] == pytest.approx(fb_rise[1], abs=2e-12)


def fb_rise_gap(ghz):
    """A time between the first and second fb edges of held_record."""
    return 3e-9 + 0.5 * 32 / (ghz * 1e9)


def test_no_copy_or_too_few_edges_fail():
    data, _ = held_record(4.0)
    data["v(armed)"] = np.zeros_like(data["time"])
    with pytest.raises(loop.spicerun.SimulationError):
        loop.regular_edges(data, VDD, "test")
    data, _ = held_record(4.0, cycles=2)
    with pytest.raises(loop.spicerun.SimulationError):
        loop.regular_edges(data, VDD, "test")
