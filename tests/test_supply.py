# ============================================================================
# test_supply.py        checks of the supply pushing measurement
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402
import supply  # noqa: E402


def uneven_time(stop, step, seed=7):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.0, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


# ---------------------------------------------------------------- frequency

def test_frequency_of_a_sine():
    time = uneven_time(60e-9, 5e-12)
    signal = 0.9 * np.sin(2 * np.pi * 3.987e9 * time + 0.4)
    assert supply.cycle_frequency(time, signal, 20e-9, 59e-9) == pytest.approx(3.987e9, rel=2e-6)


def test_frequency_counts_one_edge_a_cycle():
    # a square wave with 30 % duty, level off centre, would read twice as
    # fast if falling edges were counted too
    time = uneven_time(40e-9, 4e-12)
    phase = (time * 4.1e9) % 1
    signal = np.where(phase < 0.3, 1.2, 0.2) + 0.01 * np.sin(2 * np.pi * 4.1e9 * time)
    assert supply.cycle_frequency(time, signal, 5e-9, 39e-9, level=0.7) == pytest.approx(4.1e9, rel=1e-3)


def test_frequency_follows_its_window():
    time = uneven_time(80e-9, 4e-12)
    freq = np.where(time < 40e-9, 3.9e9, 3.95e9)
    signal = np.sin(2 * np.pi * np.cumsum(freq * np.gradient(time)))
    assert supply.cycle_frequency(time, signal, 5e-9, 38e-9) == pytest.approx(3.90e9, rel=1e-4)
    assert supply.cycle_frequency(time, signal, 42e-9, 79e-9) == pytest.approx(3.95e9, rel=1e-4)


def test_frequency_window_outside_record_fails():
    time = uneven_time(30e-9, 5e-12)
    signal = np.sin(2 * np.pi * 4e9 * time)
    with pytest.raises(measure.WaveformError, match="outside"):
        supply.cycle_frequency(time, signal, 10e-9, 31e-9)


def test_frequency_of_a_dead_oscillator_fails():
    time = uneven_time(30e-9, 5e-12)
    with pytest.raises(measure.WaveformError, match="crossings"):
        supply.cycle_frequency(time, 1e-3 * np.ones_like(time), 5e-9, 29e-9)


def test_frequency_with_a_gap_in_the_data_fails():
    time = uneven_time(30e-9, 5e-12)
    signal = np.sin(2 * np.pi * 4e9 * time)
    signal[100] = np.nan
    with pytest.raises(measure.WaveformError, match="non-finite"):
        supply.cycle_frequency(time, signal, 5e-9, 29e-9)


def test_frequency_with_time_running_back_fails():
    time = uneven_time(30e-9, 5e-12)
    signal = np.sin(2 * np.pi * 4e9 * time)
    time[200], time[201] = time[201], time[200]
    with pytest.raises(measure.WaveformError, match="increase"):
        supply.cycle_frequency(time, signal, 5e-9, 29e-9)


# ---------------------------------------------------------------- pushing

def test_pushing_is_a_magnitude_over_the_first_frequency():
    assert supply.pushing_pct(4.000e9, 4.002e9) == pytest.approx(0.05)
    assert supply.pushing_pct(4.002e9, 4.000e9) == pytest.approx(0.05 * 4.000 / 4.002)


def test_pushing_of_a_missing_frequency_fails():
    with pytest.raises(ValueError):
        supply.pushing_pct(0.0, 4e9)
    with pytest.raises(ValueError):
        supply.pushing_pct(4e9, float("nan"))


# ---------------------------------------------------------------- capacitance

def test_capacitance_of_a_control_step():
    time = uneven_time(80e-9, 10e-12)
    slope = 0.02 / 1e-9
    charging = (time >= 60e-9) & (time < 61e-9)
    current = -0.8e-12 * slope * charging + 15e-9
    assert supply.step_capacitance(time, current, 60e-9, 0.02, 6e-9) == pytest.approx(0.8e-12, rel=0.02)
    assert supply.step_capacitance(time, -current + 30e-9, 60e-9, -0.02, 6e-9) == pytest.approx(0.8e-12, rel=0.02)


def test_capacitance_over_whole_cycles_of_a_ripple():
    # the oscillation's current, 1 mA peak to peak, dwarfs the 16 uA charging step
    time = uneven_time(80e-9, 5e-12)
    signal = np.sin(2 * np.pi * 3.97e9 * time + 0.4)
    charging = (time >= 60e-9) & (time < 61e-9)
    current = -0.8e-12 * 0.02 / 1e-9 * charging + 0.5e-3 * np.sin(2 * np.pi * 3.97e9 * time + 1.1) + 15e-9
    for window in (5.9e-9, 6.0e-9, 6.1e-9):
        whole = supply.step_capacitance(time, current, 60e-9, 0.02, window, signal)
        assert whole == pytest.approx(0.8e-12, rel=0.03)
    part = supply.step_capacitance(time, current, 60e-9, 0.02, 6.06e-9)
    assert abs(part / 0.8e-12 - 1) > 0.1
    with pytest.raises(measure.WaveformError):
        supply.step_capacitance(time, current, 60e-9, 0.02, 6e-9, np.zeros_like(time))


def test_capacitance_without_a_step_fails():
    time = uneven_time(80e-9, 10e-12)
    with pytest.raises(ValueError):
        supply.step_capacitance(time, np.zeros_like(time), 60e-9, 0.0, 6e-9)
    with pytest.raises(measure.WaveformError):
        supply.step_capacitance(time, np.zeros_like(time), 76e-9, 0.02, 6e-9)


# ---------------------------------------------------------------- band and lock search

class FakeTuner:
    """Bands 40 MHz apart, code 0 highest, 100 MHz/V in every band."""

    def __init__(self, top_hz):
        self.top_hz = top_hz
        self.calls = []

    def frequency(self, code, volts):
        self.calls.append((code, volts))
        return self.top_hz - 40e6 * code + 100e6 * (volts - supply.TAP_V)

    def frequencies(self, pairs):
        return [self.frequency(*pair) for pair in pairs]


@pytest.mark.parametrize("top_hz, band", [(4.245e9, 6), (4.255e9, 6), (4.265e9, 7), (4.035e9, 1), (4.615e9, 15)])
def test_band_nearest_the_target_at_the_tap(top_hz, band):
    assert supply.search_band(FakeTuner(top_hz)) == band


def test_band_search_brackets_from_the_start_code_at_the_tap():
    tuner = FakeTuner(4.245e9)
    assert supply.search_band(tuner) == 6
    assert tuner.calls[0][0] == supply.BAND_START
    assert len(tuner.calls) <= 3
    assert all(volts == supply.TAP_V for _, volts in tuner.calls)


def test_lock_voltage_of_a_straight_curve():
    volts, hz, _ = supply.solve_lock(lambda v: 3.9e9 + 150e6 * (v - 0.35), 0.8, 3.9e9 + 150e6 * 0.45)
    assert volts == pytest.approx(0.35 + 0.1e9 / 150e6, abs=1e-3)
    assert hz == pytest.approx(4e9, abs=supply.LOCK_CLOSE_HZ)


def test_lock_voltage_of_a_bent_curve():
    def curve(v):
        return 3.93e9 + 60e6 * v + 80e6 * v * v
    volts, hz, _ = supply.solve_lock(curve, 0.83, curve(0.83))
    assert abs(curve(volts) - 4e9) <= supply.LOCK_CLOSE_HZ


def test_lock_out_of_reach_fails():
    with pytest.raises(ValueError):
        supply.solve_lock(lambda v: 3.5e9 + 100e6 * v, 0.83, 3.5e9 + 83e6)
    with pytest.raises(ValueError):
        supply.solve_lock(lambda v: 3.95e9, 0.83, 3.95e9)


def test_lock_at_the_usual_gain_takes_one_run():
    runs = []

    def curve(v):
        runs.append(v)
        return 3.98e9 + 155e6 * (v - supply.TAP_V)

    volts, hz, _ = supply.solve_lock(curve, supply.TAP_V, curve(supply.TAP_V))
    assert len(runs) == 2
    assert abs(hz - 4e9) <= supply.LOCK_CLOSE_HZ


# ---------------------------------------------------------------- tank loads

ROOT = Path(__file__).resolve().parent.parent
DECK_TEXT = (ROOT / "bench" / f"{supply.DECK}.spice").read_text()


def element_lines(text):
    """Element lines by lower-case name, with their fields, continuation lines ignored."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0].lower() in "xc":
            found[fields[0].lower()] = [field.lower() for field in fields[1:]]
    return found


def test_loads_wired_as_the_top_level():
    top = element_lines((ROOT / "spice" / "pll.spice").read_text())
    deck = element_lines(DECK_TEXT)
    for name in ("xcml1", "xcml2", "xout"):
        assert deck[name] == top[name]
    for net in ("outp", "outn", "d2i", "d2ib", "d4i", "d4ib", "vcm", "clk_p", "clk_n"):
        wires = [fields[2] for name, fields in top.items() if name.startswith("cw_") and fields[0] == net]
        assert [fields[2] for name, fields in deck.items()
                if name.startswith("cw_") and fields[0] == net] == wires, net
    assert deck["cclkp"] == ["clk_p", "vss", "200f"]
    assert deck["cclkn"] == ["clk_n", "vss", "200f"]
    assert "cloadp" not in deck and "cloadn" not in deck


def test_standin_loads_replace_the_section():
    text = supply.standin_loads(DECK_TEXT)
    deck = element_lines(text)
    assert deck["cloadp"] == ["outp", "vss", "85f"]
    assert deck["cloadn"] == ["outn", "vss", "85f"]
    assert not any(name.startswith(("xcml", "xout", "cw_", "cclk", "cconv")) for name in deck)
    assert not any(fields[-1] in ("div2_cml", "outbuf") for fields in deck.values())
    assert text.split("* tank loads")[0] == DECK_TEXT.split("* tank loads")[0]
    assert text.split(".options")[1] == DECK_TEXT.split(".options")[1]


@pytest.mark.parametrize("change", [
    lambda text: text.replace(supply.LOADS_TITLE, "* loads"),
    lambda text: text.replace(supply.LOADS_TITLE, supply.LOADS_TITLE + "\n* " + "=" * 76 + "\n" + supply.LOADS_TITLE),
    lambda text: text.split(supply.LOADS_TITLE)[0] + supply.LOADS_TITLE + "\nXcml1 outp outn vcm div2_cml\n",
    lambda text: text.split(supply.LOADS_TITLE)[0] + supply.LOADS_TITLE,
])
def test_standin_loads_of_a_garbled_deck_fail(change):
    with pytest.raises(supply.spicerun.SimulationError):
        supply.standin_loads(change(DECK_TEXT))
