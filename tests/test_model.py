# ============================================================================
# test_model.py        loop model build, input checks and bench helpers
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import logic
import model
import spicerun
import vco

PARAMETERS = ROOT / "tests" / "cases" / "model_input_tt.txt"


# ---------------------------------------------------------------- model build

@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    result = subprocess.run(["make", "-j2", "-C", str(ROOT / "model"), f"BUILD={folder}", "all", "test"],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    assert result.returncode == 0, result.stdout.decode()[-2000:]
    assert "failures = 0" in result.stdout.decode()
    return folder / "pllmodel"


def run(binary, *arguments):
    return subprocess.run([str(binary), *map(str, arguments)], stdout=subprocess.PIPE, stderr=subprocess.PIPE)


def test_step_mode_starts_at_the_lead(binary):
    result = run(binary, "step", PARAMETERS, "--band", 6, "--code", model.RESET_CODE, "--vctrl", 0.9545, "--cycles", 40)
    assert result.returncode == 0
    edges = [line.split() for line in result.stdout.decode().splitlines() if line.startswith("edge ")]
    assert len(edges) == 40
    assert float(edges[0][3]) == pytest.approx(-600, abs=1)
    assert abs(float(edges[-1][3])) < 100


def test_cold_start_locks_at_preset(binary):
    figures = spicerun.figures(run(binary, "coldstart", PARAMETERS).stdout.decode())
    assert figures["locked"] == 1
    assert figures["band"] == 6


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("filter_c1 ", "filter_c1x "), "filter_c1: missing"),
    (lambda text: text.replace("1.303148e-11  F", "1.3o3148e-11  F"), "is not a number"),
    (lambda text: text.replace("1.303148e-11  F", "1.303148e-11  pF"), "unit pF"),
    (lambda text: text.replace("1.303148e-11  F", "1.303148e-7  F"), "outside"),
    (lambda text: text.replace("divide_ratio           32", "divide_ratio           30"), "multiple of 4"),
])
def test_bad_input_is_refused(binary, tmp_path, change, message):
    path = tmp_path / "input.txt"
    path.write_text(change(PARAMETERS.read_text()))
    result = run(binary, "coldstart", path)
    assert result.returncode == 2
    assert message in result.stderr.decode()


def test_missing_input_is_refused(binary, tmp_path):
    result = run(binary, "coldstart", tmp_path / "none.txt")
    assert result.returncode == 2
    assert "cannot open" in result.stderr.decode()


# ---------------------------------------------------------------- filter fit

def admittance(frequency, r, c1, c2):
    s = 2j * np.pi * frequency
    return s * c2 + s * c1 / (1 + s * r * c1)


FREQUENCY = np.logspace(3, 10, 71)


def test_filter_fit_known_answer():
    r, c1, c2, error = model.filter_fit(FREQUENCY, admittance(FREQUENCY, 20e3, 26e-12, 0.1e-12))
    assert r == pytest.approx(20e3, rel=1e-4)
    assert c1 == pytest.approx(26e-12, rel=1e-4)
    assert c2 == pytest.approx(0.1e-12, rel=1e-3)
    assert error < 1e-4


def test_filter_fit_tells_c1_from_c2():
    r, c1, c2, _ = model.filter_fit(FREQUENCY, admittance(FREQUENCY, 10e3, 2e-12, 1e-12))
    assert (r, c1, c2) == pytest.approx((10e3, 2e-12, 1e-12), rel=1e-3)


def test_filter_fit_refuses_short_or_broken_input():
    with pytest.raises(ValueError):
        model.filter_fit(FREQUENCY[:2], admittance(FREQUENCY[:2], 20e3, 26e-12, 0.1e-12))
    with pytest.raises(ValueError):
        model.filter_fit(FREQUENCY, -admittance(FREQUENCY, 20e3, 26e-12, 0.1e-12))


# ---------------------------------------------------------------- log tables and detector

def test_table_reads_rows():
    log = "noise\npump_up 3 : 1e-4 2.5e-4\npump_up 4 : 3u 4u\n"
    assert model.table(log, "pump_up") == {"3": [1e-4, 2.5e-4], "4": [3e-6, 4e-6]}


def test_table_refuses_missing_or_garbled_rows():
    with pytest.raises(spicerun.SimulationError):
        model.table("pump_down 3 : 1 2\n", "pump_up")
    with pytest.raises(ValueError):
        model.table("pump_up 3 : 1 two\n", "pump_up")


@pytest.mark.parametrize("up, down", [(300e-12, 400e-12), (400e-12, 300e-12)])
def test_reset_pulse_is_the_shorter(up, down):
    figures = {"uprise": 1e-9, "upfall": 1e-9 + up, "dnrise": 2e-9, "dnfall": 2e-9 + down}
    assert model.reset_pulse(figures) == pytest.approx(300e-12)


def test_reset_pulse_refuses_a_swapped_edge():
    with pytest.raises(spicerun.SimulationError):
        model.reset_pulse({"uprise": 2e-9, "upfall": 1e-9, "dnrise": 1e-9, "dnfall": 1.3e-9})


# ---------------------------------------------------------------- divider delays

def test_stage_delay_known_answer():
    time = np.arange(0, 20e-9, 1e-12)
    before = np.sin(2 * np.pi * 1e9 * time)
    after = np.sin(2 * np.pi * 0.5e9 * (time - 80e-12))
    assert model.stage_delay(time, before, after, 10e-9) == pytest.approx(80e-12, abs=1e-12)


def test_stage_delay_needs_edges():
    time = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(spicerun.SimulationError):
        model.stage_delay(time, np.sin(2 * np.pi * 1e9 * time), np.ones_like(time), 10e-9)


def uneven_divider(rise, fall):
    """A 1 GHz input and a divide-by-2 output whose rising and falling edges lag by rise and fall."""
    time = np.arange(0, 20e-9, 1e-12)
    before = np.sin(2 * np.pi * 1e9 * time)
    phase = np.floor(time * 1e9) % 2
    delayed = np.interp(time - np.where(phase == 0, rise, fall), time, phase, left=0)
    return time, before, 0.5 - delayed


@pytest.mark.parametrize("rise, fall", [(40e-12, 160e-12), (160e-12, 40e-12)])
@pytest.mark.parametrize("start", [8.3e-9, 9.3e-9, 10.3e-9])
def test_stage_delay_weighs_rising_and_falling_alike(rise, fall, start):
    time, before, after = uneven_divider(rise, fall)
    assert model.stage_delay(time, before, after, start) == pytest.approx(100e-12, abs=2e-12)


def test_whole_periods_drop_the_odd_edge():
    edges = np.array([1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    assert list(model.whole_periods(edges, 1.5)) == [2.0, 3.0, 4.0, 5.0]
    assert list(model.whole_periods(edges, 2.5)) == [3.0, 4.0, 5.0, 6.0]
    assert len(model.whole_periods(edges, 6.5)) == 0


def test_crossings_keep_their_sign():
    time = np.arange(0, 4e-9, 1e-12)
    wave = np.sin(2 * np.pi * 1e9 * time - 0.1)
    rising = model.crossing_times(time, wave, True)
    falling = model.crossing_times(time, wave, False)
    assert rising[0] == pytest.approx(0.1 / (2 * np.pi) * 1e-9, abs=1e-13)
    assert falling[0] == pytest.approx(0.1 / (2 * np.pi) * 1e-9 + 0.5e-9, abs=1e-13)


# ---------------------------------------------------------------- logic bench helpers

@pytest.mark.parametrize("code, current", [(0, 125e-6), (1, 130e-6), (31, 280e-6), (32, 285e-6), (33, 295e-6),
                                           (63, 595e-6)])
def test_pump_current_known_answer(code, current):
    assert logic.pump_current(code) == pytest.approx(current)


# 95.41 and 95.74 MHz/V give 283 and 282 uA, either side of the halves' split at 282.5 uA
@pytest.mark.parametrize("gain, code", [(100, 29), (208, 1), (51, 56), (130, 17), (95.41, 32), (95.74, 31),
                                        (300, 0), (30, 63)])
def test_expected_code_from_the_target_current(gain, code):
    assert logic.expected_code(gain)[0] == code


def test_band_step_of_the_typed_in_set():
    step = logic.band_step(PARAMETERS)
    assert 25e6 < step < 50e6


def test_code_check_catches_a_scaled_code():
    good = {"sequencer": 1, "kvco_measured_mhz_per_v": 100, "code": 29}
    assert logic.code_check(good) == []
    assert logic.code_check(dict(good, code=58))
    assert logic.code_check(dict(good, code=28))
    assert logic.code_check(dict(good, kvco_measured_mhz_per_v=51, code=56)) == []
    assert logic.code_check(dict(good, kvco_measured_mhz_per_v=51, code=57)) == []   # 50.5 MHz/V reads 51
    assert logic.code_check(dict(good, kvco_measured_mhz_per_v=51, code=55))
    assert logic.code_check(dict(good, kvco_measured_mhz_per_v=51, code=58))
    assert logic.code_check(dict(good, kvco_measured_mhz_per_v=208, code=1)) == []
    assert logic.code_check(dict(good, kvco_measured_mhz_per_v=208, code=3))


def pump_set(path, currents):
    """A parameter file holding only pump tables, flat over vctrl, currents in A by code."""
    lines = ["pump_voltage  0.35 1.45  V"]
    for code, current in currents.items():
        lines += [f"pump_up_{code:02d}  {current} {current}  A", f"pump_down_{code:02d}  {current} {current}  A"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_step_check_known_steps(tmp_path):
    path = pump_set(tmp_path / "set.txt", {1: 130e-6, 2: 135e-6, 3: 140e-6})
    figures = {"sequencer": 1, "code": 2, "vctrl_v": 0.9}
    assert logic.step_check(figures, path) == []
    coarse = pump_set(tmp_path / "coarse.txt", {1: 130e-6, 2: 135e-6, 3: 142.5e-6})
    assert len(logic.step_check(figures, coarse)) == 1
    assert len(logic.step_check(figures, pump_set(tmp_path / "low.txt", {1: 127.5e-6, 2: 135e-6, 3: 140e-6}))) == 1


def test_step_check_needs_tables_and_lock_point(tmp_path):
    path = pump_set(tmp_path / "set.txt", {1: 130e-6, 2: 135e-6})
    assert logic.step_check({"sequencer": 1, "code": 2, "vctrl_v": 0.9}, path)
    assert logic.step_check({"sequencer": 1, "code": 1}, path)
    with pytest.raises(spicerun.SimulationError):
        logic.step_check({"sequencer": 1, "code": 1, "vctrl_v": 0.9}, tmp_path / "missing.txt")


# ---------------------------------------------------------------- step mode output

def test_step_errors_known_answer():
    text = "# edge  time_ns  error_ps\nedge 0 4.000000 -600.0\nedge 1 12.000000 250.5\nfinal_error_ps = 250.5\n"
    times, errors = model.step_errors(text)
    assert times == pytest.approx([4e-9, 12e-9])
    assert errors == pytest.approx([-600e-12, 250.5e-12])


@pytest.mark.parametrize("text, error", [
    ("final_error_ps = 1\n", spicerun.SimulationError),
    ("edge 0 4.0 -600\nedge 2 20.0 -500\n", spicerun.SimulationError),
    ("edge 0 4.0 -6o0\n", ValueError),
])
def test_step_errors_refuse_missing_or_garbled_edges(text, error):
    with pytest.raises(error):
        model.step_errors(text)


def test_shift_for_puts_the_nearest_band_at_the_error():
    grid, bands, taps = logic.read_parameters(PARAMETERS)
    shift = logic.shift_for(PARAMETERS, 18e6)
    at_tap = sorted(np.interp(taps[logic.SEARCH_TAP], grid, curve) + shift for curve in bands)
    nearest = min(at_tap, key=lambda f: abs(f - 4e9))
    assert nearest - 4e9 == pytest.approx(18e6, abs=1e3)


@pytest.mark.parametrize("measured, true, passes", [(100, 104, True), (100, 125, False), (125, 100, False)])
def test_gain_check_both_ways(measured, true, passes):
    figures = {"sequencer": 1, "kvco_measured_mhz_per_v": measured, "kvco_true_mhz_per_v": true}
    assert (logic.gain_check(figures) == []) == passes


# ---------------------------------------------------------------- temperature drift

def drift_case(shifts=((66, 10e6), (105, 25e6)), bands=(5, 6, 7)):
    """The typed-in tt set with some bands moved by a known step at each temperature.

    bands is one tuple for every temperature, or a tuple for each.
    """
    text = PARAMETERS.read_text()
    curves = {line.split()[0]: [float(v) for v in line.split()[1:-1]]
              for line in text.splitlines() if line.startswith("band_")}
    per_temperature = bands if isinstance(bands[0], tuple) else [bands] * len(shifts)
    lines = ["temperature 27 C", "drift_temperature " + " ".join(str(c) for c, _ in shifts) + " C"]
    for index, ((_, shift), listed) in enumerate(zip(shifts, per_temperature), 1):
        lines.append(f"drift_band_t{index} " + " ".join(str(b) for b in listed) + " 1")
        lines += [f"band_{b:02d}_t{index} " + " ".join(f"{f + shift:.7g}" for f in curves[f"band_{b:02d}"]) + " Hz"
                  for b in listed]
    return text + "\n".join(lines) + "\n"


def test_drift_ramp_follows_the_band(binary, tmp_path):
    path = tmp_path / "drift.txt"
    path.write_text(drift_case())
    result = run(binary, "drift", path, "--ramp-cycles", 2500)
    assert result.returncode == 0, result.stderr.decode()
    figures = spicerun.figures(result.stdout.decode())
    assert figures["drift_locked"] == 1
    assert (figures["drift_from_c"], figures["drift_to_c"], figures["drift_end_c"]) == (27, 105, 105)
    assert figures["drift_band"] == 6

    # 25 MHz faster at 105 C, so the loop settles where the 27 C curve gives 3.975 GHz
    grid, bands, _ = logic.read_parameters(PARAMETERS)
    assert figures["drift_start_v"] == pytest.approx(np.interp(4e9, bands[6], grid), abs=5e-3)
    assert figures["drift_vctrl_v"] == pytest.approx(np.interp(4e9 - 25e6, bands[6], grid), abs=5e-3)
    assert figures["drift_vctrl_v"] < figures["drift_start_v"]
    assert 3 < figures["drift_bw_mhz"] < 5

    # the closed form follows the gain from the start to the end of the ramp
    ratio = figures["drift_kvco_mhz_per_v"] / figures["drift_start_kvco_mhz_per_v"]
    assert figures["drift_bw_closed_form_mhz"] / figures["drift_start_bw_closed_form_mhz"] == pytest.approx(ratio, rel=0.15)
    assert (figures["drift_bw_closed_form_mhz"] < figures["drift_start_bw_closed_form_mhz"]) == (ratio < 1)


ALL_BANDS = tuple(range(16))


def test_drift_calibrates_at_its_start_temperature(binary, tmp_path):
    # every band at -40 C, 30 MHz slower, which moves the search's band by
    # one; bands 4 to 7 also at 66 and 105 C
    path = tmp_path / "drift.txt"
    path.write_text(drift_case(shifts=((-40, -30e6), (66, 10e6), (105, 25e6)),
                               bands=(ALL_BANDS, (4, 5, 6, 7), (4, 5, 6, 7))))
    trimmed = spicerun.figures(run(binary, "trim", path, "--celsius", -40).stdout.decode())
    warm = spicerun.figures(run(binary, "trim", path).stdout.decode())
    assert trimmed["trim_c"] == -40 and warm["trim_c"] == 27
    assert trimmed["band"] == warm["band"] - 1
    result = run(binary, "drift", path, "--from-c", -40, "--to-c", 105, "--ramp-cycles", 2500)
    assert result.returncode == 0, result.stderr.decode()
    figures = spicerun.figures(result.stdout.decode())
    assert (figures["drift_from_c"], figures["drift_to_c"], figures["drift_locked"]) == (-40, 105, 1)
    band = int(figures["drift_band"])
    assert band == trimmed["band"]

    # locked where the 27 C curve gives 4.03 GHz, ended where it gives 3.975 GHz
    grid, bands, _ = logic.read_parameters(PARAMETERS)
    assert figures["drift_start_v"] == pytest.approx(np.interp(4e9 + 30e6, bands[band], grid), abs=5e-3)
    assert figures["drift_vctrl_v"] == pytest.approx(np.interp(4e9 - 25e6, bands[band], grid), abs=5e-3)
    assert figures["drift_vctrl_high_v"] == pytest.approx(figures["drift_start_v"], abs=2e-3)


def test_calibration_refuses_a_band_without_a_curve_at_its_temperature(binary, tmp_path):
    path = tmp_path / "drift.txt"
    path.write_text(drift_case(shifts=((-40, -20e6), (105, 25e6)), bands=((5, 6, 7), (6,))))
    for arguments in (("trim", path, "--celsius", -40), ("drift", path, "--from-c", -40, "--to-c", 105)):
        result = run(binary, *arguments)
        assert result.returncode == 1
        assert model.missing_band(result.stderr.decode()) == 8


def test_calibration_off_every_measured_temperature_refuses_its_first_band(binary, tmp_path):
    path = tmp_path / "drift.txt"
    path.write_text(drift_case())
    result = run(binary, "trim", path, "--celsius", -40)
    assert result.returncode == 1
    assert "has no curve at -40 C" in result.stderr.decode()
    assert model.missing_band(result.stderr.decode()) is not None


def test_drift_does_not_interpolate_across_a_missing_temperature(binary, tmp_path):
    # band 6 at 105 C but not at 66 C, so the ramp stops on leaving 27 C
    path = tmp_path / "drift.txt"
    path.write_text(drift_case(bands=((5, 7), (6,))))
    result = run(binary, "drift", path, "--to-c", 105, "--ramp-cycles", 2500)
    assert result.returncode == 1
    assert "band 6 has no curve at" in result.stderr.decode()


def test_drift_beyond_the_band_loses_lock(binary, tmp_path):
    path = tmp_path / "drift.txt"
    path.write_text(drift_case(shifts=((66, 80e6), (105, 160e6))))
    figures = spicerun.figures(run(binary, "drift", path, "--ramp-cycles", 2500).stdout.decode())
    assert figures["drift_locked"] == 0
    assert "drift_bw_mhz" not in figures


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("band_06_t2 3.", "band_06_t2 3x"), "is not a number"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("band_07_t1")),
     "band_07_t1: missing"),
    (lambda text: text.replace("drift_temperature 66 105 C", "drift_temperature 27.5 105 C"), "differ by 1 C"),
    (lambda text: text.replace("drift_band_t1 5 6 7 1", "drift_band_t1 5 6 6.5 1"), "whole"),
    (lambda text: text.replace("drift_band_t1 5 6 7 1", "drift_band_t1 5 6 6 1"), "given twice"),
    (lambda text: text.replace("drift_band_t2 5 6 7 1", ""), "drift_band_t2: missing"),
    (lambda text: text.replace("drift_band_t2 5 6 7 1", "drift_band_t2 5 6 7 1\ndrift_band_t3 6 1"),
     "more band lists"),
    (lambda text: text.replace("drift_band_t1 5 6 7 1", "drift_band 5 6 7 1"), "replaced by drift_band_tK"),
    (lambda text: text.replace("drift_temperature 66 105 C", ""), "without drift_temperature"),
    (lambda text: text.replace("temperature 27 C", ""), "temperature: missing"),
])
def test_garbled_drift_input_is_refused(binary, tmp_path, change, message):
    path = tmp_path / "drift.txt"
    path.write_text(change(drift_case()))
    result = run(binary, "drift", path)
    assert result.returncode == 2
    assert message in result.stderr.decode()


@pytest.mark.parametrize("arguments, message", [
    (("drift", "--from-c", -40), "outside the measured"),
    (("drift", "--to-c", 120), "outside the measured"),
    (("drift", "--from-c", 66, "--to-c", 66.5), "differ by 1 C"),
    (("trim", "--celsius", 200), "outside -60 to 150 C"),
    (("drift", "--to-c", "1o5"), "is not a number"),
])
def test_ramp_ends_outside_the_curves_are_refused(binary, tmp_path, arguments, message):
    path = tmp_path / "drift.txt"
    path.write_text(drift_case())
    result = run(binary, arguments[0], path, *arguments[1:])
    assert result.returncode == 2
    assert message in result.stderr.decode()


def test_drift_needs_curves_of_the_running_band(binary, tmp_path):
    path = tmp_path / "drift.txt"
    path.write_text(drift_case(bands=(2, 3)))
    result = run(binary, "drift", path, "--ramp-cycles", 2500)
    assert result.returncode == 1
    assert "band 6 has no curve" in result.stderr.decode()


# ---------------------------------------------------------------- temperature ramps in the bench

@pytest.mark.parametrize("start, end, name", [
    (27, -40, "drift_27_to_m40"), (27, 105, "drift_27_to_105"), (-40, 105, "drift_m40_to_105"),
    (105, -40, "drift_105_to_m40"), (-6.5, 66, "drift_m6.5_to_66"),
])
def test_ramp_names(start, end, name):
    assert model.ramp_name(start, end) == name


def test_every_ramp_has_a_distinct_name():
    assert len({model.ramp_name(*ramp) for ramp in model.RAMPS}) == len(model.RAMPS) == 4


@pytest.mark.parametrize("start, end, passed", [
    (27, -40, [-40, -6, 27]), (27, 105, [27, 66, 105]), (105, -40, list(model.TEMPERATURES)),
])
def test_ramp_temperatures(start, end, passed):
    assert model.ramp_temperatures(start, end) == passed


def test_every_start_and_end_is_a_measured_temperature():
    for start, end in model.RAMPS:
        assert start in model.TEMPERATURES and end in model.TEMPERATURES
    assert {-40.0, 27.0, 105.0} <= set(model.TEMPERATURES)


@pytest.mark.parametrize("message, band", [
    ("pllmodel: band 8 has no curve at -40 C\n", 8),
    ("pllmodel: band 12 has no curve at 105 C\n", 12),
    ("pllmodel: pump code 6 has no table\n", None),
    ("", None),
])
def test_missing_band_read_from_the_refusal(message, band):
    assert model.missing_band(message) == band


class FakeCurves:
    def __init__(self):
        self.swept = []

    def has(self, celsius, band):
        return (celsius, band) in self.swept

    def sweep(self, celsius, band):
        self.swept.append((celsius, band))


def test_search_sweeps_each_refused_band_once():
    curves = FakeCurves()
    path = [8, 4, 6, 5]

    def trim(celsius):
        missing = [band for band in path if (celsius, band) not in curves.swept]
        return missing[0] if missing else {"band": 5, "code": 3}

    assert model.search_bands(-40, curves, trim) == {"band": 5, "code": 3}
    assert curves.swept == [(-40, band) for band in path]


def test_search_fails_when_a_swept_band_is_refused_again():
    curves = FakeCurves()
    with pytest.raises(spicerun.SimulationError):
        model.search_bands(105, curves, lambda celsius: 8)


def test_search_gives_up_after_every_band():
    curves = FakeCurves()
    refused = iter(range(100))
    with pytest.raises(spicerun.SimulationError):
        model.search_bands(105, curves, lambda celsius: next(refused))
    assert len(curves.swept) == len(model.BANDS) + 1


def test_drift_lines_read_back_by_the_model(binary, tmp_path):
    where = {"name": "tt", "temp": 27.0}
    grid, bands, _ = logic.read_parameters(PARAMETERS)
    curves = {-40.0: {code: list(np.array(bands[code]) - 30e6) for code in range(16)},
              105.0: {5: list(np.array(bands[5]) + 25e6)}, 66.0: {5: list(np.array(bands[5]) + 10e6)}, 27.0: {}}
    lines = model.drift_lines(where, curves)
    assert [line.split()[:4] for line in lines if line.startswith("drift_temperature")] == [
        ["drift_temperature", "-40", "66", "105"]]
    assert any(line.split()[:3] == ["drift_band_t3", "5", "1"] for line in lines)
    path = tmp_path / "drift.txt"
    path.write_text("temperature 27 C\n" + PARAMETERS.read_text() + "\n".join(lines) + "\n")
    result = run(binary, "drift", path, "--from-c", -40, "--to-c", 105, "--ramp-cycles", 2500)
    assert result.returncode == 0, result.stderr.decode()
    figures = spicerun.figures(result.stdout.decode())
    assert figures["drift_band"] == 5
    assert figures["drift_vctrl_v"] == pytest.approx(np.interp(4e9 - 25e6, bands[5], grid), abs=5e-3)


def test_drift_lines_leave_out_the_corner_and_empty_temperatures():
    where = {"name": "ss", "temp": 105.0}
    lines = model.drift_lines(where, {105.0: {5: [4e9] * 3}, 66.0: {}, 27.0: {5: [4e9] * 3}})
    assert [line.split()[1] for line in lines if line.startswith("drift_temperature")] == ["27"]
    assert model.drift_lines(where, {105.0: {5: [4e9] * 3}}) == []


def test_replaced_bands_change_only_the_given_band():
    text = PARAMETERS.read_text()
    changed = model.replaced_bands(text, {5: [4.1e9] * 12})
    before = [line for line in text.splitlines() if line.strip()]
    after = [line for line in changed.splitlines() if line.strip()]
    differ = [new for old, new in zip(before, after) if old != new]
    assert len(before) == len(after) and len(differ) == 1
    assert differ[0].split()[0] == "band_05" and float(differ[0].split()[1]) == 4.1e9


@pytest.mark.parametrize("text", ["filter_r 20e3 ohm\n", "band_05 1 2 Hz\nband_05 1 2 Hz\n"])
def test_replaced_bands_refuse_a_missing_or_repeated_band(text):
    with pytest.raises(spicerun.SimulationError):
        model.replaced_bands(text, {5: [4e9] * 2})


# ---------------------------------------------------------------- worst over the ramps

@pytest.mark.parametrize("values, expected", [
    ({"a": 0.30, "b": 0.12}, ("b", 0.12)),
    ({"a": 0.12, "b": 0.30}, ("a", 0.12)),
    ({"a": 1, "b": 0, "c": 1}, ("b", 0)),
    ({"a": -0.02, "b": 0.4}, ("a", -0.02)),
])
def test_lowest_in_both_orders(values, expected):
    assert model.lowest(values) == expected


@pytest.mark.parametrize("values, expected", [
    ({"a": 3.6, "b": 3.1}, ("b", 3.1)),
    ({"a": 3.1, "b": 3.6}, ("a", 3.1)),
    ({"a": 4.8, "b": 3.3}, ("a", 4.8)),
    ({"a": 3.3, "b": 4.8}, ("b", 4.8)),
    ({"a": 2.9, "b": 5.05}, ("a", 2.9)),
    ({"a": 5.05, "b": 2.9}, ("b", 2.9)),
    ({"a": 2.95, "b": 5.2}, ("b", 5.2)),
    ({"a": 4.0, "b": 2.87, "c": 3.38}, ("b", 2.87)),
])
def test_worst_bandwidth_in_both_orders(values, expected):
    assert model.worst_bandwidth(values) == expected


@pytest.mark.parametrize("choose", [model.lowest, model.worst_bandwidth])
def test_worst_refuses_nothing_or_not_a_number(choose):
    with pytest.raises(ValueError):
        choose({})
    with pytest.raises(ValueError):
        choose({"a": 3.5, "b": float("nan")})


def ramp_figures(locked=1, margin=0.3, pm=62.0, bw=3.8):
    found = {"drift_locked": locked, "drift_margin_v": margin}
    if locked:
        found.update(drift_pm_deg=pm, drift_bw_mhz=bw)
    return found


def test_worst_figures_name_the_ramp(capsys):
    model.worst_figures({"drift_27_to_m40": ramp_figures(margin=0.4, pm=60.0, bw=3.9),
                         "drift_27_to_105": ramp_figures(margin=0.2, pm=64.0, bw=2.87),
                         "drift_m40_to_105": ramp_figures(margin=0.3, pm=66.0, bw=4.1)})
    out = capsys.readouterr().out
    figures = spicerun.figures(out)
    assert figures == {"drift_locked": 1, "drift_margin_v": 0.2, "drift_pm_deg": 60.0, "drift_bw_mhz": 2.87}
    assert "# drift_bw_mhz from drift_27_to_105" in out
    assert "# drift_pm_deg from drift_27_to_m40" in out


def test_worst_figures_leave_out_what_a_lost_ramp_cannot_give(capsys):
    model.worst_figures({"drift_27_to_m40": ramp_figures(), "drift_105_to_m40": ramp_figures(locked=0, margin=0.1)})
    out = capsys.readouterr().out
    figures = spicerun.figures(out)
    assert figures["drift_locked"] == 0 and figures["drift_margin_v"] == 0.1
    assert "drift_bw_mhz" not in figures and "drift_pm_deg" not in figures
    assert "no figure from drift_105_to_m40" in out


def test_swept_points_refuse_a_missing_or_moved_point():
    figures = {f"volts{k}": v for k, v in enumerate(vco.STEPS_V)}
    figures.update({f"point{k}": 4e9 + k * 1e6 for k in range(len(vco.STEPS_V))})
    assert vco.swept_points(figures)[3] == (vco.STEPS_V[3], pytest.approx(4.003))
    with pytest.raises(spicerun.SimulationError):
        vco.swept_points({key: value for key, value in figures.items() if key != "point5"})
    with pytest.raises(spicerun.SimulationError):
        vco.swept_points(dict(figures, volts4=0.9))


# ---------------------------------------------------------------- pump codes

def pump_log(code, up=None, down=None):
    up = up if up is not None else [200e-6] * len(model.PUMP_GRID_V)
    down = down if down is not None else [201e-6] * len(model.PUMP_GRID_V)
    return (f"pump_bits : {code}\npump_up : " + " ".join(map(str, up)) + "\npump_down : "
            + " ".join(map(str, down)) + "\n")


@pytest.mark.parametrize("lanes", [1, 2])
def test_pump_reads_each_code(monkeypatch, lanes):
    monkeypatch.setattr(model, "plain", lambda deck, name, values, table_file: (
        {}, pump_log(values["code"], up=[values["code"] * 1e-5] * len(model.PUMP_GRID_V)), None, 2.0))
    (up, down), seconds = model.pump([4, 3, 4], lanes=lanes)
    assert sorted(up) == [3, 4]
    assert up[4][0] == pytest.approx(4e-5)
    assert down[3][0] == pytest.approx(201e-6)
    assert seconds == 4.0


@pytest.mark.parametrize("log", [
    pump_log(5),
    pump_log(4, up=[1e-4] * 3),
    "pump_bits : 4\npump_up : " + " ".join(["1e-4"] * len(model.PUMP_GRID_V)) + "\n",
])
def test_pump_refuses_a_wrong_code_or_short_row(monkeypatch, log):
    monkeypatch.setattr(model, "plain", lambda deck, name, values, table_file: ({}, log, None, 1.0))
    with pytest.raises(spicerun.SimulationError):
        model.pump([4])


def test_model_runs_on_the_codes_it_was_given(binary, tmp_path):
    kept = ("pump_up_13", "pump_down_13", "pump_up_29", "pump_down_29")
    text = "\n".join(line for line in PARAMETERS.read_text().splitlines()
                     if not line.startswith("pump_") or line.startswith(kept + ("pump_voltage",)))
    path = tmp_path / "input.txt"
    path.write_text(text + "\n")
    trimmed = spicerun.figures(run(binary, "trim", path).stdout.decode())
    assert trimmed["code"] == 13
    assert run(binary, "coldstart", path, "--no-bandwidth", 1).returncode == 0
    result = run(binary, "coldstart", path, "--code-offset", 1, "--no-bandwidth", 1)
    assert result.returncode == 1
    assert "pump code 14 has no table" in result.stderr.decode()


def test_step_mode_takes_every_code_of_the_dac(binary):
    top = run(binary, "step", PARAMETERS, "--band", 6, "--code", 63, "--vctrl", 0.9545, "--cycles", 4)
    assert top.returncode == 0, top.stderr.decode()
    beyond = run(binary, "step", PARAMETERS, "--band", 6, "--code", 64, "--vctrl", 0.9545, "--cycles", 4)
    assert beyond.returncode == 2
    assert "code 0 to 63" in beyond.stderr.decode()


def test_model_refuses_half_a_pump_code(binary, tmp_path):
    text = "\n".join(line for line in PARAMETERS.read_text().splitlines() if not line.startswith("pump_down_07"))
    path = tmp_path / "input.txt"
    path.write_text(text + "\n")
    result = run(binary, "coldstart", path)
    assert result.returncode == 2
    assert "pump_down_07: missing" in result.stderr.decode()


# ---------------------------------------------------------------- band curves

UNITS_F = (25e-15, 52e-15, 101e-15, 207e-15)


def bank_curve(code, base_f=0.55e-12, bend=0.0):
    """f against STEPS_V of a 1.5 nH tank whose bank adds UNITS_F per bit, with a term beyond superposition.

    The varactor holds 0.371 pF at the search tap and falls by 0.3 pF/V.
    """
    varactor = 0.3714e-12 - 0.3e-12 * (np.asarray(vco.STEPS_V) - vco.TAP_V)
    units = sum(unit for bit, unit in enumerate(UNITS_F) if code >> bit & 1)
    capacitance = base_f + varactor + units + bend * code ** 2
    return list(1 / (2 * np.pi * np.sqrt(1.5e-9 * capacitance)))


def test_superposed_bands_known_answer():
    swept = {code: bank_curve(code) for code in model.BASIS_BANDS}
    curves = model.superposed(swept)
    assert sorted(curves) == list(model.BANDS)
    for code in model.BANDS:
        assert curves[code] == pytest.approx(bank_curve(code), rel=1e-9)


def test_superposed_bands_refuse_a_missing_or_garbled_basis():
    swept = {code: bank_curve(code) for code in model.BASIS_BANDS}
    with pytest.raises(KeyError):
        model.superposed({code: curve for code, curve in swept.items() if code != 4})
    with pytest.raises(ValueError):
        model.superposed({**swept, 8: ["4.0e9x"] * len(vco.STEPS_V)})


def fake_sweeps(monkeypatch, base_f=0.55e-12, bend=0.0):
    """band_curve replaced by the tank of bank_curve; returns the list of swept codes."""
    calls = []

    def sweep(code, supply):
        calls.append(code)
        return list(zip(vco.STEPS_V, np.array(bank_curve(code, base_f, bend)) * 1e-9)), 1.0

    monkeypatch.setattr(model, "band_curve", sweep)
    return calls


def test_band_curves_sweep_the_basis_and_the_bands_at_the_target(monkeypatch):
    calls = fake_sweeps(monkeypatch)
    curves, swept, error, seconds = model.band_curves({})
    tap = {code: np.interp(model.TAP_V, vco.STEPS_V, curves[code]) for code in model.BANDS}
    preset = min(model.BANDS, key=lambda code: abs(tap[code] - 4e9))
    assert preset == model.nearest_band(curves) == 5
    partner = preset + 1 if tap[preset] > 4e9 else preset - 1
    assert swept == sorted(set(model.BASIS_BANDS) | {preset, partner})
    assert sorted(calls) == swept
    assert error < 1e3
    assert seconds == len(swept)
    for code in model.BANDS:
        assert curves[code] == pytest.approx(bank_curve(code), rel=1e-9)


def test_band_curves_check_the_estimate_at_a_low_preset(monkeypatch):
    fake_sweeps(monkeypatch, base_f=0.665e-12)
    curves, swept, _, _ = model.band_curves({})
    assert model.nearest_band(curves) == 1
    assert swept == [0, 1, 2, 3, 4, 8]


def test_band_curves_sweep_every_band_when_the_estimate_misses(monkeypatch):
    fake_sweeps(monkeypatch, bend=0.4e-15)
    curves, swept, error, _ = model.band_curves({})
    assert error > model.ESTIMATE_LIMIT
    assert swept == list(model.BANDS)
    for code in model.BANDS:
        assert curves[code] == pytest.approx(bank_curve(code, bend=0.4e-15), rel=1e-9)


def test_band_curves_take_the_given_sweeps(monkeypatch):
    calls = fake_sweeps(monkeypatch)
    given = {code: list(zip(vco.STEPS_V, np.array(bank_curve(code)) * 1e-9)) for code in (4, 5, 6)}
    curves, swept, _, seconds = model.band_curves({}, given)
    assert not set(calls) & set(given)
    assert seconds == len(calls)
    assert set(given) <= set(swept)
    assert curves[5] == pytest.approx(bank_curve(5), rel=1e-9)


def fake_point(monkeypatch):
    """A point run at 4.0 GHz whose capacitance and current are known, with the runs counted."""
    calls = []
    times = np.arange(100) * 0.25e-9
    rows = [(t, 0.7, 0.7, 3e-3, -0.1e-6) for t in times]

    def point(code, lock_v):
        calls.append((code, lock_v))
        return rows, {0.35: 1.0e-12, 1.45: 0.8e-12}, 5.0

    monkeypatch.setattr(model, "standin_supply", lambda: ({}, 0.0))
    monkeypatch.setattr(model, "control_capacitance", point)
    monkeypatch.setattr(model, "plateau_cycles", lambda found: (times, found))
    return calls, rows


def test_oscillator_takes_the_given_point_run_only_where_it_fits(monkeypatch):
    fake_sweeps(monkeypatch)
    calls, rows = fake_point(monkeypatch)
    osc, _ = model.oscillator()
    assert len(calls) == 1
    band, lock_v = calls[0]
    given = (band, lock_v, rows, {0.35: 1.0e-12, 1.45: 0.8e-12})
    again, _ = model.oscillator(known_point=given)
    assert len(calls) == 1 and again["c_low"] == osc["c_low"]
    model.oscillator(known_point=(band + 1, lock_v, rows, given[3]))
    model.oscillator(known_point=(band, lock_v + 0.01, rows, given[3]))
    assert len(calls) == 3
