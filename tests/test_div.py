# ============================================================================
# test_div.py        checks of the divider range and lock timing measurements
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import div  # noqa: E402

VDD  = 1.8
HALF = VDD / 2
STEP = 1e-12


def square(time, period, delay=0.0, high=0.5):
    """Rail-to-rail square wave with 20 ps linear edges."""
    phase = np.mod(time - delay, period) / period
    wave = np.where(phase < high, VDD, 0.0)
    return np.convolve(wave, np.ones(20) / 20, mode="same")


def chain_waves(freq, cycles=6, ratios=(4, 8, 16, 32)):
    time = np.arange(0, cycles * 32 / freq, STEP)
    waves = {"time": time}
    for (node, _, _), ratio in zip(div.STAGES, ratios):
        waves[node] = square(time, ratio / freq, delay=0.3e-9)
    return waves


# ---------------------------------------------------------------- edges and periods

def test_edges_of_known_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert div.edges(time, wave, HALF) == pytest.approx([0.5])
    assert div.edges(time, wave, HALF, rising=False) == pytest.approx([2.5])
    assert div.edges(time, wave, HALF, rising=None) == pytest.approx([0.5, 2.5])


def test_periods_ok_catches_double_period():
    time = np.arange(0, 40e-9, STEP)
    wave = square(time, 4e-9)
    assert div.periods_ok(time, wave, 4e-9, 2e-9, 0.01, HALF)
    assert not div.periods_ok(time, wave, 2e-9, 2e-9, 0.01, HALF)
    assert not div.periods_ok(time, wave, 8e-9, 2e-9, 0.01, HALF)
    assert not div.periods_ok(time, wave, 4e-9, 36e-9, 0.01, HALF)


def test_divides_known_chain_and_wrong_ratio():
    freq = 4e9
    start = 3 * 32 / freq - 0.5 / freq
    assert div.divides(chain_waves(freq), freq, start, VDD)
    assert not div.divides(chain_waves(freq, ratios=(4, 8, 16, 16)), freq, start, VDD)
    assert not div.divides(chain_waves(freq, ratios=(2, 8, 16, 32)), freq, start, VDD)


def test_divides_needs_full_swing_and_every_node():
    freq = 4e9
    start = 3 * 32 / freq - 0.5 / freq
    waves = chain_waves(freq)
    waves["v(fb)"] = 0.3 * waves["v(fb)"] + 0.4
    assert not div.divides(waves, freq, start, VDD)
    waves = chain_waves(freq)
    del waves["v(d16)"]
    with pytest.raises(div.MeasureError):
        div.divides(waves, freq, start, VDD)


# ---------------------------------------------------------------- range ends

def window(low, high, asked):
    def divides_at(ghz):
        asked.append(ghz)
        return low <= ghz <= high
    return divides_at


def test_range_end_is_bound_when_limit_divides():
    asked = []
    assert div.range_end(window(2.0, 6.0, asked), 4.0, 3.5) == (3.5, True)
    assert div.range_end(window(2.0, 6.0, asked), 4.0, 4.6) == (4.6, True)
    assert asked == [3.5, 4.6]


def test_range_end_bisects_towards_a_failure_on_either_side():
    asked = []
    assert div.range_end(window(3.7, 6.0, asked), 4.0, 3.5) == (3.75, False)
    assert asked == [3.5, 3.75, 3.625, 3.6875]
    assert div.range_end(window(2.0, 4.4, []), 4.0, 4.6) == (4.375, False)


# ---------------------------------------------------------------- lock timing

def lock_waves(fbq_lag, clk_delay=4e-9, periods=7):
    period = 8e-9
    time = np.arange(0, periods * period, STEP)
    return {
        "time": time,
        "v(ref)": square(time, period, delay=1e-9),
        "v(fb)": square(time, period, delay=1.002e-9),
        "v(fbq)": square(time, period, delay=1.002e-9 + fbq_lag),
        "v(clk)": square(time, 2 * period, delay=clk_delay),
    }


def test_lock_timing_known_edges():
    offset, clear, lag = div.lock_timing(lock_waves(2e-9), 24e-9, HALF)
    assert offset == pytest.approx(2e-12, abs=0.5e-12)
    assert lag == pytest.approx(2e-9, abs=2e-12)
    assert clear == pytest.approx(0.998e-9, abs=2e-12)    # clk rises at 36 ns, fbq at 35.002 ns


def test_lock_timing_fbq_leading_reads_long_lag():
    _, _, lag = div.lock_timing(lock_waves(-2e-9), 24e-9, HALF)
    assert lag == pytest.approx(6e-9, abs=2e-12)


def test_lock_timing_picks_nearest_edge_in_either_order():
    _, late, _ = div.lock_timing(lock_waves(2e-9, clk_delay=3.5e-9), 24e-9, HALF)
    _, early, _ = div.lock_timing(lock_waves(2e-9, clk_delay=2.2e-9), 24e-9, HALF)
    assert late == pytest.approx(0.498e-9, abs=2e-12)
    assert early == pytest.approx(0.802e-9, abs=2e-12)


def test_lock_timing_picks_nearest_clk_rise_in_either_order():
    waves = lock_waves(2e-9)
    time = waves["time"]
    for rises in ((35.5e-9, 52.0e-9), (36.0e-9, 51.5e-9)):
        waves["v(clk)"] = sum(square(time, 1.0, delay=rise, high=4e-9) for rise in rises)
        _, clear, _ = div.lock_timing(waves, 24e-9, HALF)
        assert clear == pytest.approx(0.498e-9, abs=2e-12)


def test_lock_timing_needs_edges_after_start():
    with pytest.raises(div.MeasureError):
        div.lock_timing(lock_waves(2e-9), 60e-9, HALF)


def test_fb_delay_wraps_into_one_period():
    waves = lock_waves(2e-9)
    delay = div.fb_delay(waves, 8e-9, 80e-12, HALF)
    assert delay == pytest.approx(1.002e-9 - 40e-12, abs=2e-12)


# ---------------------------------------------------------------- first-stage swing and clock margin

def swing_waves(plus_peak, minus_peak, common=1.45, freq=2e9, periods=6):
    time = np.arange(0, periods / freq, STEP)
    phase = 2 * np.pi * freq * time
    return {"time": time, "v(d2)": common + plus_peak * np.sin(phase),
            "v(d2b)": common - minus_peak * np.sin(phase)}


def test_stage_swing_known_sine():
    swing, common = div.stage_swing(swing_waves(0.3, 0.3), 1e-9)
    assert swing == pytest.approx(0.3, rel=1e-3)
    assert common == pytest.approx(1.45, abs=1e-3)


def test_stage_swing_averages_unequal_sides_in_either_order():
    assert div.stage_swing(swing_waves(0.2, 0.4), 1e-9)[0] == pytest.approx(0.3, rel=1e-3)
    assert div.stage_swing(swing_waves(0.4, 0.2), 1e-9)[0] == pytest.approx(0.3, rel=1e-3)


def test_stage_swing_needs_both_outputs_and_samples():
    waves = swing_waves(0.3, 0.3)
    del waves["v(d2b)"]
    with pytest.raises(div.MeasureError):
        div.stage_swing(waves, 1e-9)
    with pytest.raises(div.MeasureError):
        div.stage_swing(swing_waves(0.3, 0.3), 1e-6)


def stage_waves(clock, ratio, low=0.0, high=VDD, cycles=12):
    time = np.arange(0, cycles / clock, STEP)
    wave = square(time, ratio / clock)
    return {"time": time, "v(d4c)": low + (high - low) * wave / VDD}


def test_stage_divides_by_two_only():
    clock = 2e9
    start = 4 / clock
    assert div.stage_divides(stage_waves(clock, 2), clock, start, VDD)
    assert not div.stage_divides(stage_waves(clock, 1), clock, start, VDD)
    assert not div.stage_divides(stage_waves(clock, 4), clock, start, VDD)


def test_stage_divides_needs_full_swing_and_its_node():
    clock = 2e9
    assert not div.stage_divides(stage_waves(clock, 2, low=0.6, high=1.2), clock, 2e-9, VDD)
    with pytest.raises(div.MeasureError):
        div.stage_divides({"time": np.arange(0, 6e-9, STEP)}, clock, 2e-9, VDD)


def threshold(needed, asked):
    def divides_at(fraction):
        asked.append(fraction)
        return fraction >= needed
    return divides_at


def test_clock_margin_finds_known_threshold():
    asked = []
    margin, bound = div.clock_margin(threshold(0.5, asked))
    assert not bound
    assert margin == pytest.approx(2.0, rel=1e-3)
    assert asked[0] == 2.0
    assert asked == sorted(asked, reverse=True)
    assert asked[-1] < 0.5


def test_clock_margin_reads_below_the_threshold_by_one_step_at_most():
    margin, _ = div.clock_margin(threshold(0.7, []))
    assert 1 / (0.7 * div.MARGIN_RATIO) < margin <= 1 / 0.7


def test_clock_margin_orders_two_designs():
    weak, _ = div.clock_margin(threshold(0.9, []))
    strong, _ = div.clock_margin(threshold(0.45, []))
    assert weak == pytest.approx(1 / 0.9, rel=0.1)
    assert strong == pytest.approx(1 / 0.45, rel=0.1)
    assert strong > 1.8 * weak


def test_clock_margin_ignores_a_dividing_band_below_a_failure():
    def divides_at(fraction):
        return fraction >= 0.8 or 0.3 <= fraction < 0.45
    margin, bound = div.clock_margin(divides_at)
    assert not bound
    assert margin == pytest.approx(1 / 0.8, rel=0.1)
    assert margin <= 1 / 0.8


def test_clock_margin_bounds():
    assert div.clock_margin(threshold(0.1, [])) == (4.0, True)
    assert div.clock_margin(threshold(3.0, [])) == (0.5, True)


def test_clock_margin_stops_on_a_failed_run():
    def divides_at(fraction):
        raise div.MeasureError("no vector v(d4c)")
    with pytest.raises(div.MeasureError):
        div.clock_margin(divides_at)
