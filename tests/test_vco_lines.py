# ============================================================================
# test_vco_lines.py        checks of the line noise measurement
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import spicerun  # noqa: E402
import vco_lines  # noqa: E402

FREQ = 3.98e9
STEP = 5e-12


def sine_edges(offset, stop):
    """Rising zero crossings of a sine at FREQ plus offset(time), sampled every STEP."""
    time = np.arange(0, stop, STEP)
    freq = FREQ + np.array([offset(t) for t in time])
    phase = np.concatenate([[0.0], np.cumsum((freq[1:] + freq[:-1]) / 2 * STEP)])
    signal = np.sin(2 * math.pi * phase + 0.4)
    rising = np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0))
    before, after = signal[rising], signal[rising + 1]
    return time[rising] - before / (after - before) * STEP


def write_noise(path, rows, header="frequency onoise_spectrum"):
    path.write_text(" " + header + "\n" + "".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))
    return path


# ---------------------------------------------------------------- combination

def test_figure_takes_the_larger_offset_in_either_order():
    assert vco_lines.line_figure([400e-9, 100e-9], -250e6) == pytest.approx(100.0)
    assert vco_lines.line_figure([100e-9, 400e-9], -250e6) == pytest.approx(100.0)


def test_figure_is_a_magnitude():
    assert vco_lines.line_figure([40e-9, 30e-9], 2.5e9) == pytest.approx(100.0)
    assert vco_lines.line_figure([40e-9, 30e-9], -2.5e9) == pytest.approx(100.0)


def test_worst_line_in_either_order():
    assert vco_lines.worst_line({"vhigh": 12.0, "gates_a": 41.0}) == ("gates_a", 41.0)
    assert vco_lines.worst_line({"gates_a": 41.0, "vhigh": 12.0}) == ("gates_a", 41.0)


def test_empty_or_broken_figures_fail():
    with pytest.raises(spicerun.SimulationError):
        vco_lines.worst_line({})
    with pytest.raises(spicerun.SimulationError):
        vco_lines.worst_line({"vhigh": float("nan"), "vlow": 1.0})
    with pytest.raises(spicerun.SimulationError):
        vco_lines.line_figure([], 1e6)


def test_report_emits_known_figures(capsys):
    names = [name for name, _, _ in vco_lines.LINES]
    result = {
        "densities": {name: [1e-9, 2e-9] for name in names},
        "gains": {name: -1e6 for name in names},
        "freq": 4e9,
        "core": [3.40e-3, 3.43e-3, 3.475e-3],
        "diode": 1000.0,
        "cpu": 12.5,
    }
    result["densities"]["vreg"] = [440e-9, 380e-9]
    result["gains"].update(vreg=-270e6, tail=-2.3e9, vhigh=-40e6, pb3=6e6)
    result["densities"]["vhigh"] = [100e-9, 250e-9]
    result["figures"] = {name: vco_lines.line_figure(result["densities"][name], result["gains"][name])
                         for name in names}
    assert vco_lines.report(result) == 12.5
    printed = spicerun.figures(capsys.readouterr().out)
    assert printed["fm_noise_vreg_hz"] == pytest.approx(118.8)
    assert printed["fm_noise_tail_hz"] == pytest.approx(4.6)
    assert printed["fm_noise_tank_bias_hz"] == pytest.approx(10.0)
    assert printed["vreg_noise_1mhz_nv"] == pytest.approx(440.0)
    assert printed["pushing_vreg_mhz_per_v"] == pytest.approx(270.0)
    assert printed["pushing_iref_mhz_per_ua"] == pytest.approx(2.3)


# ---------------------------------------------------------------- frequency read-out

def test_window_frequency_of_a_sine():
    edges = sine_edges(lambda time: 0.0, 60e-9)
    freq, first, second, span = vco_lines.window_frequency(edges, 3e-9, 60e-9)
    assert freq == pytest.approx(FREQ, rel=2e-6)
    assert first == pytest.approx(FREQ, rel=5e-6)
    assert second == pytest.approx(FREQ, rel=5e-6)
    assert span[1] - span[0] == pytest.approx(200 / FREQ, rel=2e-6)


def test_window_needs_every_cycle():
    edges = sine_edges(lambda time: 0.0, 60e-9)
    with pytest.raises(spicerun.SimulationError):
        vco_lines.window_frequency(edges, 20e-9, 60e-9)


def test_steps_give_each_line_its_own_sensitivity():
    lines = [("vreg", 10e-3, 10e-9), ("tail", 2e-3, 10e-9), ("vhigh", 10e-3, 10e-9)]
    changes = {"vreg": -2.7e6, "tail": -4.6e6, "vhigh": +0.4e6}
    steps, starts, stop = vco_lines.schedule(lines, first=5e-9)
    offset = lambda time: sum(change for name, change in changes.items() if time >= steps[name])
    edges = sine_edges(offset, stop)
    ends = [steps[name] for name, _, _ in lines] + [stop]
    freqs = [vco_lines.window_frequency(edges, start, end)[0] for start, end in zip(starts, ends)]
    gains = vco_lines.sensitivities(freqs, lines)
    assert gains["vreg"] == pytest.approx(-270e6, rel=2e-3)
    assert gains["tail"] == pytest.approx(-2.3e9, rel=2e-3)
    assert gains["vhigh"] == pytest.approx(40e6, rel=2e-2)


def test_window_count_must_match_the_lines():
    with pytest.raises(spicerun.SimulationError):
        vco_lines.sensitivities([4e9, 4.001e9], vco_lines.LINES)


def test_moving_window_fails():
    vco_lines.check_settled("vreg", -2.7e6, (3.9500e9, 3.9501e9))
    with pytest.raises(spicerun.SimulationError):
        vco_lines.check_settled("vreg", -2.7e6, (3.9500e9, 3.9502e9))


def test_span_mean():
    time = np.linspace(0, 1e-9, 101)
    assert vco_lines.span_mean(time, 3e-3 + 1e-3 * np.sin(2 * math.pi * 4e9 * time), (0, 1e-9)) == \
        pytest.approx(3e-3, rel=1e-3)


# ---------------------------------------------------------------- noise files

def test_noise_file_and_log_interpolation(tmp_path):
    freqs = 1e5 * 10 ** (np.arange(41) / 20)
    path = write_noise(tmp_path / "noise_vreg.txt", [(freq, 440e-9 * 1e6 / freq) for freq in freqs])
    read, densities = vco_lines.read_noise(path)
    assert len(read) == 41
    assert vco_lines.density_at(read, densities, 1e6) == pytest.approx(440e-9, rel=1e-6)
    assert vco_lines.density_at(read, densities, 4e6) == pytest.approx(110e-9, rel=1e-6)


def test_offset_outside_the_run_fails(tmp_path):
    path = write_noise(tmp_path / "noise.txt", [(1e5, 1e-7), (1e6, 1e-7)])
    freqs, densities = vco_lines.read_noise(path)
    with pytest.raises(spicerun.SimulationError):
        vco_lines.density_at(freqs, densities, 4e6)


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(spicerun.SimulationError):
        vco_lines.read_noise(tmp_path / "noise_tail.txt")


@pytest.mark.parametrize("text", [
    "",
    " frequency onoise_spectrum\n",
    " frequency onoise_spectrum\n 1e5 1e-7\n",
    " frequency onoise_spectrum\n 1e5 1e-7\n 1e6 nan\n",
    " frequency onoise_spectrum\n 1e5 1e-7\n 1e6 -1e-7\n",
    " frequency onoise_spectrum\n 1e6 1e-7\n 1e5 1e-7\n",
    " frequency onoise_spectrum\n 1e5 1e-7\n 1e6 1e-7 1e-7\n",
    " frequency onoise_spectrum\n 1e5 1e-7\n 1e6 x\n",
    " frequency inoise_spectrum\n 1e5 1e-7\n 1e6 1e-7\n",
    " 1e5 1e-7\n 1e6 1e-7\n",
])
def test_garbled_noise_file_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(spicerun.SimulationError):
        vco_lines.read_noise(path)
