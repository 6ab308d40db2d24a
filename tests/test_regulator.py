# ============================================================================
# test_regulator.py        checks of the regulator bench's measures
# ============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import regulator  # noqa: E402


# ---------------------------------------------------------------- load label

def test_label_of_each_load():
    assert regulator.load_label(3.0) == "3ma0"
    assert regulator.load_label(4.5) == "4ma5"
    assert regulator.load_label(3.5) == "3ma5"
    assert regulator.load_label(10.0) == "10ma0"


def test_labels_of_the_bench_loads_differ():
    labels = [regulator.load_label(load) for load in regulator.LOADS_MA]
    assert len(set(labels)) == len(labels)


@pytest.mark.parametrize("load", [0, -3.0, math.nan, math.inf, None, "3.0", 3.25])
def test_label_refuses_a_bad_load(load):
    with pytest.raises(ValueError):
        regulator.load_label(load)


# ---------------------------------------------------------------- step peak

def test_peak_of_a_rise():
    assert regulator.step_peak(1.400, 1.4104, 1.3990) == pytest.approx(0.0104, abs=1e-9)


def test_peak_of_a_dip():
    assert regulator.step_peak(1.400, 1.4010, 1.3920) == pytest.approx(0.0080, abs=1e-9)


def test_peak_takes_the_larger_side_in_both_orders():
    # rise larger than the dip, then the dip larger than the rise
    assert regulator.step_peak(1.400, 1.406, 1.397) == pytest.approx(0.006, abs=1e-9)
    assert regulator.step_peak(1.400, 1.403, 1.394) == pytest.approx(0.006, abs=1e-9)
    assert regulator.step_peak(1.400, 1.403, 1.396) == pytest.approx(0.004, abs=1e-9)
    assert regulator.step_peak(1.400, 1.404, 1.397) == pytest.approx(0.004, abs=1e-9)


def test_peak_is_not_the_swing():
    # 9 mV up and 6 mV down is a 9 mV peak, not 15 mV
    assert regulator.step_peak(1.400, 1.409, 1.394) == pytest.approx(0.009, abs=1e-9)


@pytest.mark.parametrize("levels", [
    (1.4, math.nan, 1.39),
    (None, 1.41, 1.39),
    (1.4, 1.41, "1.39"),
    (1.4, 1.39, 1.41),
])
def test_peak_refuses_bad_levels(levels):
    with pytest.raises(ValueError):
        regulator.step_peak(*levels)


# ---------------------------------------------------------------- noise spectrum

BOLTZMANN = 1.380649e-23


def write_spectrum(path, frequencies, densities, header="frequency onoise_spectrum"):
    rows = [f" {header}"] + [f" {frequency:.10e}  {density:.10e}" for frequency, density in zip(frequencies, densities)]
    path.write_text("\n".join(rows) + "\n")
    return path


def decade(points, start=1e4, stop=1e7):
    count = round(points * math.log10(stop / start))
    return [start * 10 ** (index / points) for index in range(count + 1)]


def test_flat_spectrum_reads_a_resistors_thermal_noise(tmp_path):
    # 10 kohm at 300 K: sqrt(4 k T R) = 12.87 nV/rtHz at every frequency
    density = math.sqrt(4 * BOLTZMANN * 300 * 10e3)
    path = write_spectrum(tmp_path / "flat.txt", decade(20), [density] * 61)
    assert density == pytest.approx(12.87e-9, rel=1e-3)
    assert regulator.spectrum_density(path, 1e6) == pytest.approx(density, rel=1e-9)
    assert regulator.spectrum_density(path, 4e6) == pytest.approx(density, rel=1e-9)


def test_rc_filtered_resistor_between_points(tmp_path):
    # 10 kohm into 1.59 nF, 10 kHz corner: at 4 MHz, between decade points,
    # the density is 4kTR over 400 within the interpolation's error
    resistance, corner = 10e3, 10e3
    frequencies = decade(20)
    densities = [math.sqrt(4 * BOLTZMANN * 300 * resistance) / math.hypot(1, frequency / corner)
                 for frequency in frequencies]
    path = write_spectrum(tmp_path / "rc.txt", frequencies, densities)
    expected = math.sqrt(4 * BOLTZMANN * 300 * resistance) / math.hypot(1, 400)
    assert regulator.spectrum_density(path, 4e6) == pytest.approx(expected, rel=1e-3)
    assert regulator.spectrum_density(path, 1e6) == pytest.approx(expected * 4, rel=1e-3)


def test_rising_and_falling_spectra_interpolate_each_way():
    frequencies = [1e6, 1e7]
    assert regulator.density_at(frequencies, [1e-9, 1e-8], 10 ** 6.5) == pytest.approx(10 ** -8.5, rel=1e-9)
    assert regulator.density_at(frequencies, [1e-8, 1e-9], 10 ** 6.5) == pytest.approx(10 ** -8.5, rel=1e-9)
    assert regulator.density_at(frequencies, [1e-8, 1e-9], 2e6) > regulator.density_at(frequencies, [1e-8, 1e-9], 4e6)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(ValueError):
        regulator.spectrum_density(tmp_path / "absent.txt", 1e6)


@pytest.mark.parametrize("text", [
    "",
    " frequency onoise_spectrum\n",
    " frequency onoise_spectrum\n 1e4 1e-8\n",
    " frequency inoise_spectrum\n 1e4 1e-8\n 1e7 1e-8\n",
    " frequency onoise_spectrum\n 1e4 1e-8\n 1e7\n",
    " frequency onoise_spectrum\n 1e4 1e-8\n 1e7 nan\n",
    " frequency onoise_spectrum\n 1e4 1e-8\n 1e7 garbled\n",
    " frequency onoise_spectrum\n 1e7 1e-8\n 1e4 1e-8\n",
    " frequency onoise_spectrum\n 1e4 1e-8\n 1e7 0\n",
])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        regulator.spectrum_density(path, 1e6)


def test_frequency_outside_the_spectrum_fails(tmp_path):
    path = write_spectrum(tmp_path / "short.txt", [1e4, 1e6], [1e-8, 1e-8])
    with pytest.raises(ValueError):
        regulator.spectrum_density(path, 4e6)


# ---------------------------------------------------------------- start-up

TIMES = [index * 1e-7 for index in range(41)]


def test_good_rise_interpolated():
    good = [0.0] * 20 + [1.8] * 21
    assert regulator.first_rise(TIMES, good, 0.9) == pytest.approx(1.95e-6, abs=1e-12)


def test_good_that_never_rises_fails():
    with pytest.raises(ValueError):
        regulator.first_rise(TIMES, [0.0] * 41, 0.9)


def test_peak_before_good_in_both_orders():
    # an overshoot of 1.48 V before good and 1.50 V after it: only the first counts
    early = [0.0] * 10 + [1.48] + [1.40] * 19 + [1.50] + [1.40] * 10
    late = [0.0] * 10 + [1.40] * 10 + [1.46] + [1.40] * 20
    assert regulator.peak_between(TIMES, early, 0.0, 2.5e-6) == pytest.approx(1.48)
    assert regulator.peak_between(TIMES, late, 0.0, 2.5e-6) == pytest.approx(1.46)
    assert regulator.peak_between(TIMES, early, 0.0, 4e-6) == pytest.approx(1.50)


def test_empty_peak_window_fails():
    with pytest.raises(ValueError):
        regulator.peak_between(TIMES, [1.4] * 41, 2e-6, 2e-6)
    with pytest.raises(ValueError):
        regulator.peak_between(TIMES, [1.4] * 41, 5e-6, 6e-6)


def test_settling_of_an_exponential():
    # 5 mV below the final 1.40 V at good, 200 ns time constant: within 0.5 mV
    # after 200 ns times ln 10, 460.5 ns
    times = [index * 1e-9 for index in range(2001)]
    vreg = [1.40 - 5e-3 * math.exp(-time / 200e-9) for time in times]
    settle = regulator.settle_time(times, vreg, 0.0, 2e-6, 1.40, 0.5e-3)
    assert settle == pytest.approx(460e-9, abs=2e-9)


def test_settling_from_above_and_below_alike():
    times = [index * 1e-9 for index in range(2001)]
    below = [1.40 - 5e-3 * math.exp(-time / 200e-9) for time in times]
    above = [1.40 + 5e-3 * math.exp(-time / 100e-9) for time in times]
    assert regulator.settle_time(times, below, 0.0, 2e-6, 1.40, 0.5e-3) > \
        regulator.settle_time(times, above, 0.0, 2e-6, 1.40, 0.5e-3)
    assert regulator.settle_time(times, above, 0.0, 2e-6, 1.40, 0.5e-3) == pytest.approx(230e-9, abs=2e-9)


def test_settled_from_the_start_reads_zero():
    assert regulator.settle_time(TIMES, [1.40] * 41, 0.0, 4e-6, 1.40, 0.5e-3) == 0.0


@pytest.mark.parametrize("arguments", [
    (0.0, 0.0, 1.4, 0.5e-3),
    (0.0, 4e-6, 1.4, 0.0),
    (3.95e-6, 3.99e-6, 1.4, 0.5e-3),
])
def test_bad_settling_window_fails(arguments):
    with pytest.raises(ValueError):
        regulator.settle_time(TIMES, [1.40] * 41, *arguments)


def test_waveform_reader(tmp_path):
    path = tmp_path / "start.txt"
    path.write_text(" time v(vreg) v(good)\n 0 0 0\n 1e-6 1.4 1.8\n")
    columns = regulator.read_columns(path, ("time", "v(vreg)", "v(good)"))
    assert columns["v(vreg)"] == [0.0, 1.4]
    with pytest.raises(ValueError):
        regulator.read_columns(path, ("time", "v(vss)"))
    with pytest.raises(ValueError):
        regulator.read_columns(tmp_path / "absent.txt", ("time",))
