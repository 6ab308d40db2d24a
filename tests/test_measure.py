# ============================================================================
# test_measure.py        checks of the closed-loop measurement code
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402

T_REF      = 8e-9
FIRST_EDGE = 4e-9
LOGIC_RAMP = 30e-12
OUT_RAMP   = 20e-12
OUT_SKEW   = 37.3e-12
VDD        = 1.71
I_STATIC   = 12e-3
I_STARTUP  = 20e-3
I_PEAK     = 40e-3
PULSE      = 100e-12


# ---------------------------------------------------------------- synthetic loop

def logic(rising, duty, period, high, ramp):
    """Breakpoints of a wave that starts low and rises at the given times."""
    points = [(0.0, 0.0)]
    for edge in rising:
        for centre, start, end in ((edge, 0.0, high), (edge + duty * period, high, 0.0)):
            points += [(centre - ramp / 2, start), (centre, (start + end) / 2), (centre + ramp / 2, end)]
    times, values = zip(*points)
    return np.array(times), np.array(values)


def loop_record(phases, f_out, stop=None, fb_count=None):
    """Time and the six loop vectors, sampled on a grid holding every breakpoint.

    The grid is coarse away from the reference edges and dense around them,
    so a plain sample mean of the supply current is wrong.
    """
    ref_rise = FIRST_EDGE + T_REF * np.arange(len(phases))
    fb_rise = (ref_rise + np.asarray(phases))[:fb_count]
    stop = ref_rise[-1] + T_REF / 2 if stop is None else stop
    out_rise = np.arange(OUT_SKEW, stop, 1 / f_out)

    # waves as breakpoints
    ref_t, ref_v = logic(ref_rise, 0.3, T_REF, VDD, LOGIC_RAMP)
    fb_t, fb_v = logic(fb_rise, 0.6, T_REF, VDD, LOGIC_RAMP)
    out_t, out_v = logic(out_rise, 0.35, 1 / f_out, 2.0, OUT_RAMP)
    pulse_t = np.concatenate([ref_rise - PULSE / 2, ref_rise, ref_rise + PULSE / 2])
    pulse_v = np.concatenate([np.zeros_like(ref_rise), np.full_like(ref_rise, I_PEAK), np.zeros_like(ref_rise)])
    order = np.argsort(pulse_t)
    pulse_t, pulse_v = pulse_t[order], pulse_v[order]
    startup_t, startup_v = np.array([0.0, 20e-9, 21e-9]), np.array([I_STARTUP, I_STARTUP, 0.0])
    supply_t, supply_v = np.array([0.0, 2e-9]), np.array([0.0, VDD])

    # sample grid
    dense = (ref_rise[:, None] + np.arange(-100e-12, 100e-12, 2e-12)[None, :]).ravel()
    grid = np.concatenate([np.arange(0.0, stop, 50e-12), [stop], dense, ref_t, fb_t, out_t, pulse_t, startup_t, supply_t])
    grid = np.sort(grid[(grid >= 0) & (grid <= stop)])
    grid = grid[np.concatenate(([True], np.diff(grid) > 1e-15))]

    out = np.interp(grid, out_t, out_v) - 1.0
    current = I_STATIC + np.interp(grid, startup_t, startup_v) + np.interp(grid, pulse_t, pulse_v)
    return {
        "time":   grid,
        "v(ref)": np.interp(grid, ref_t, ref_v),
        "v(fb)":  np.interp(grid, fb_t, fb_v),
        "v(clk_p)": 0.9 + 0.2 * out,
        "v(clk_n)": 0.9 - 0.2 * out,
        "i(vdd)": -current,
        "v(vdd)": np.interp(grid, supply_t, supply_v),
    }


def figures_of(record, **options):
    return measure.loop_figures(*record.values(), **options)


def wander_phases(offset, amplitude=3e-12, count=30):
    """Offset, a step at start, a sine over five cycles and a marked last edge."""
    k = np.arange(count)
    phases = offset + amplitude * np.sin(2 * math.pi * k / 5) + np.where(k < 5, 500e-12, 0.0)
    phases[-1] -= 1e-12
    return phases


POWER_MW = VDD * (I_STATIC + I_PEAK * PULSE / 2 / T_REF) * 1e3


# ---------------------------------------------------------------- loop figures

@pytest.mark.parametrize("offset", [150e-12, -150e-12, 3e-9, -3e-9])
@pytest.mark.parametrize("error", [0.0025, -0.004])
def test_loop_figures_known_answer(offset, error):
    phases = wander_phases(offset)
    figures = figures_of(loop_record(phases, 4e9 * (1 + error)))
    window = phases[-20:]

    assert figures.freq_error_pct == pytest.approx(abs(error) * 100, abs=1e-6)
    assert figures.f_out_ghz == pytest.approx(4 * (1 + error), rel=1e-9)
    assert figures.phase_mean_ps == pytest.approx(offset * 1e12 - 0.05, abs=1e-3)
    assert figures.static_phase_ps == pytest.approx(abs(offset * 1e12 - 0.05), abs=1e-3)
    assert figures.wander_ps == pytest.approx(np.ptp(window) * 1e12, abs=1e-3)
    assert figures.wander_ps == pytest.approx(2 * 3 * math.sin(2 * math.pi / 5) + 1, abs=1e-3)
    assert figures.power_mw == pytest.approx(POWER_MW, rel=1e-6)
    assert figures.window_stop_ns - figures.window_start_ns == pytest.approx(20 * T_REF * 1e9)
    assert figures.window_stop_ns == pytest.approx((FIRST_EDGE + 29 * T_REF) * 1e9)


def test_phase_series_covers_the_run():
    phases = wander_phases(150e-12)
    figures = figures_of(loop_record(phases, 4e9))

    assert len(figures.phase_time_ns) == 30
    assert figures.phase_time_ns[0] == pytest.approx(FIRST_EDGE * 1e9)
    assert np.allclose(figures.phase_error_ps, phases * 1e12, atol=1e-3)


def test_settling_of_loop_record():
    figures = figures_of(loop_record(wander_phases(150e-12), 4e9))

    assert figures.settling.settled
    assert figures.settling.settle_time_ns == pytest.approx((FIRST_EDGE + 5 * T_REF) * 1e9)
    assert figures.scalars()["settled"] == 1


@pytest.mark.parametrize("high_first", [True, False])
def test_wander_takes_both_extremes(high_first):
    phases = np.full(30, 40e-12)
    phases[14 if high_first else 22] = 47e-12
    phases[22 if high_first else 14] = 38e-12
    figures = figures_of(loop_record(phases, 4e9))

    assert figures.wander_ps == pytest.approx(9.0, abs=1e-3)
    assert figures.phase_mean_ps == pytest.approx(40 + 5 / 20, abs=1e-3)


@pytest.mark.parametrize("offset, tail, kept", [
    (500e-12, 200e-12, False),
    (-500e-12, 200e-12, False),
    (-500e-12, 600e-12, True),
    (500e-12, 600e-12, True),
])
def test_record_ending_near_last_edge(offset, tail, kept):
    phases = wander_phases(offset)
    last_ref = FIRST_EDGE + 29 * T_REF
    figures = figures_of(loop_record(phases, 4e9, stop=last_ref + tail))
    window = phases[-20:] if kept else phases[-21:-1]

    assert figures.window_stop_ns == pytest.approx((last_ref - (0 if kept else T_REF)) * 1e9)
    assert figures.wander_ps == pytest.approx(np.ptp(window) * 1e12, abs=1e-3)
    assert figures.phase_mean_ps == pytest.approx(np.mean(window) * 1e12, abs=1e-3)


def test_power_uses_window_and_time_weight():
    record = loop_record(wander_phases(0.0), 4e9)
    plain = np.mean(record["v(vdd)"] * -record["i(vdd)"]) * 1e3

    assert figures_of(record).power_mw == pytest.approx(POWER_MW, rel=1e-6)
    assert abs(plain - POWER_MW) > 0.5


def test_window_length_follows_cycles():
    phases = wander_phases(150e-12)
    figures = figures_of(loop_record(phases, 4e9), cycles=8)

    assert figures.wander_ps == pytest.approx(np.ptp(phases[-8:]) * 1e12, abs=1e-3)
    assert figures.window_stop_ns - figures.window_start_ns == pytest.approx(8 * T_REF * 1e9)


def test_target_frequency_is_a_parameter():
    figures = figures_of(loop_record(wander_phases(0.0), 3.9e9), f_target=3.9e9)

    assert figures.freq_error_pct == pytest.approx(0.0, abs=1e-6)


def test_too_few_cycles_raises():
    with pytest.raises(measure.WaveformError, match="21 needed"):
        figures_of(loop_record(wander_phases(150e-12, count=20), 4e9))


def test_feedback_stopping_raises():
    with pytest.raises(measure.WaveformError, match="feedback edges stop"):
        figures_of(loop_record(wander_phases(150e-12, count=40), 4e9, fb_count=30))


# ---------------------------------------------------------------- edges

def test_crossings_interpolate_in_one_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    signal = np.array([0.0, 1.0, 1.0, 0.2, 0.0, 2.0])

    assert np.allclose(measure.crossings(time, signal, 0.5), [0.5, 4.25])
    assert np.allclose(measure.crossings(time, signal, 0.5, rising=False), [2.625])
    assert np.allclose(measure.crossings(time, signal, 0.1, rising=False), [3.5])


@pytest.mark.parametrize("fb, expected", [
    ([7.0, 11.0, 17.0, 25.0], [1.0, -3.0]),
    ([5.0, 9.0, 13.0, 23.0], [-1.0, 3.0]),
])
def test_nearest_feedback_edge(fb, expected):
    times, errors = measure.phase_errors([2.0, 10.0, 20.0, 30.0], fb)

    assert np.allclose(times, [10.0, 20.0])
    assert np.allclose(errors, expected)


def test_one_sided_edges_need_record_span():
    ref, fb = [10.0, 20.0, 30.0], [8.0, 19.0, 27.0]

    assert np.allclose(measure.phase_errors(ref, fb, 0.0, 32.0)[1], [-2.0, -1.0])
    assert np.allclose(measure.phase_errors(ref, fb, 0.0, 33.0)[1], [-2.0, -1.0, -3.0])
    assert np.allclose(measure.phase_errors([5.0, 10.0], [7.0, 11.0], 3.0, 20.0)[1], [2.0, 1.0])
    assert np.allclose(measure.phase_errors([5.0, 10.0], [7.0, 11.0], 3.5, 20.0)[1], [1.0])


# ---------------------------------------------------------------- settling

def test_settle_time_of_decaying_error():
    k = np.arange(60)
    result = measure.settling(k * T_REF, (20 + 300 * np.exp(-k / 5)) * 1e-12)

    assert result.settled
    assert result.settle_time_ns == pytest.approx(21 * T_REF * 1e9)
    assert result.spread_ps == pytest.approx(300 * (math.exp(-8) - math.exp(-59 / 5)))


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_fails_settling(sign):
    k = np.arange(40)
    result = measure.settling(k * T_REF, sign * 0.3e-12 * k)

    assert not result.settled
    assert result.spread_ps == pytest.approx(0.3 * 19)
    assert result.drift_ps == pytest.approx(sign * 0.3 * 19)


@pytest.mark.parametrize("high_first", [True, False])
def test_wide_window_fails_settling(high_first):
    errors = np.zeros(40)
    errors[25 if high_first else 33] = 8e-12
    errors[33 if high_first else 25] = -4e-12
    result = measure.settling(np.arange(40) * T_REF, errors)

    assert not result.settled
    assert result.spread_ps == pytest.approx(12.0)
    assert result.settle_time_ns is None


def test_narrow_window_settles():
    errors = np.zeros(40)
    errors[25] = 6e-12
    errors[33] = -3e-12
    result = measure.settling(np.arange(40) * T_REF, errors)

    assert result.settled
    assert result.spread_ps == pytest.approx(9.0)


# ---------------------------------------------------------------- wrdata reader

def write_wrdata(path, record, single=True):
    """A file in the layout of ngspice wrdata with wr_vecnames set."""
    names = [name for name in record if name != "time"]
    if single:
        header = ["time", *names]
        columns = [record["time"], *(record[name] for name in names)]
    else:
        header = [word for name in names for word in ("time", name)]
        columns = [column for name in names for column in (record["time"], record[name])]
    lines = ["".join(f" {word:<17}" for word in header)]
    lines += ["".join(f" {value: .10e}" for value in row) + " " for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


SMALL = {
    "time":   np.array([0.0, 1e-12, 3e-12, 4e-12]),
    "v(a)":   np.array([0.9, 0.8, 0.7, 0.6]),
    "i(vdd)": np.array([-1e-3, -2e-3, -3e-3, -4e-3]),
}

NGSPICE_SINGLE = """\
 time              v(a)              v(b)              i(vdd)           
 0.0000000000e+00  9.0000000000e-01  0.0000000000e+00 -9.0000000000e-04 
 2.0000000000e-13  9.0000000000e-01  1.2566367307e-03 -9.0000000000e-04 
 4.0000000000e-13  9.0000000000e-01  2.5132714770e-03 -9.0000000000e-04 
"""


@pytest.mark.parametrize("single", [True, False])
def test_reader_both_layouts(tmp_path, single):
    data = measure.read_wrdata(write_wrdata(tmp_path / "small.txt", SMALL, single))

    assert list(data) == ["time", "v(a)", "i(vdd)"]
    for name, values in SMALL.items():
        assert np.array_equal(data[name], values)


def test_reader_ngspice_text(tmp_path):
    path = tmp_path / "ngspice.txt"
    path.write_text(NGSPICE_SINGLE)
    data = measure.read_wrdata(path, ["V(B)", "vdd#branch"])

    assert np.allclose(data["V(B)"], [0.0, 1.2566367307e-03, 2.5132714770e-03])
    assert np.allclose(data["vdd#branch"], -9e-4)


@pytest.mark.parametrize("single", [True, False])
def test_measure_file_round_trip(tmp_path, single):
    record = loop_record(wander_phases(-150e-12), 4e9 * 1.0025)
    figures = measure.measure_file(write_wrdata(tmp_path / "loop.txt", record, single))

    assert figures.freq_error_pct == pytest.approx(0.25, abs=1e-5)
    assert figures.phase_mean_ps == pytest.approx(-150.05, abs=1e-3)
    assert figures.power_mw == pytest.approx(POWER_MW, rel=1e-6)


def replace_line(path, index, text):
    lines = path.read_text().splitlines()
    lines[index] = text
    path.write_text("\n".join(lines) + "\n")


def test_missing_file_raises(tmp_path):
    with pytest.raises(measure.WaveformError, match="cannot read"):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_missing_column_raises(tmp_path):
    path = write_wrdata(tmp_path / "small.txt", SMALL)
    with pytest.raises(measure.WaveformError, match=r"no column v\(b\)"):
        measure.read_wrdata(path, ["v(a)", "v(b)"])


@pytest.mark.parametrize("row", [
    " 3.0000000000e-12  7.0000000000e-01 -3.0O00000000e-03",
    " 3.0000000000e-12  7.0000000000e-01",
    " 3.0000000000e-12  7.0000000000e-01 -3.0000000000e-03  1.0000000000e+00",
])
def test_garbled_row_raises(tmp_path, row):
    path = write_wrdata(tmp_path / "small.txt", SMALL)
    replace_line(path, 3, row)
    with pytest.raises(measure.WaveformError):
        measure.read_wrdata(path)


@pytest.mark.parametrize("value", ["nan", "-nan", "inf"])
def test_non_finite_value_raises(tmp_path, value):
    path = write_wrdata(tmp_path / "small.txt", SMALL)
    replace_line(path, 2, f" 1.0000000000e-12  {value} -2.0000000000e-03")
    with pytest.raises(measure.WaveformError, match="non-finite"):
        measure.read_wrdata(path)


def test_short_record_raises(tmp_path):
    path = write_wrdata(tmp_path / "small.txt", SMALL)
    with pytest.raises(measure.WaveformError, match="4 rows, at least 5 needed"):
        measure.read_wrdata(path, min_rows=5)
    path.write_text(path.read_text().splitlines()[0] + "\n")
    with pytest.raises(measure.WaveformError, match="0 rows"):
        measure.read_wrdata(path)


@pytest.mark.parametrize("line, time", [(3, "1.0000000000e-12"), (3, "0.5000000000e-12"), (4, "3.0000000000e-12")])
def test_time_not_increasing_raises(tmp_path, line, time):
    path = write_wrdata(tmp_path / "small.txt", SMALL)
    replace_line(path, line, f" {time}  7.0000000000e-01 -3.0000000000e-03")
    with pytest.raises(measure.WaveformError, match="time does not increase"):
        measure.read_wrdata(path)


def test_missing_header_raises(tmp_path):
    path = write_wrdata(tmp_path / "small.txt", SMALL)
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(measure.WaveformError, match="wr_vecnames"):
        measure.read_wrdata(path)


def test_unequal_time_columns_raise(tmp_path):
    path = write_wrdata(tmp_path / "small.txt", SMALL, single=False)
    replace_line(path, 2, " 1.0000000000e-12  8.0000000000e-01  1.5000000000e-12 -2.0000000000e-03")
    with pytest.raises(measure.WaveformError, match="time column 3 differs"):
        measure.read_wrdata(path)


def test_unequal_signal_lengths_raise():
    record = loop_record(wander_phases(0.0), 4e9)
    record["v(fb)"] = record["v(fb)"][:-1]
    with pytest.raises(measure.WaveformError, match="differ in length"):
        figures_of(record)


# ---------------------------------------------------------------- transistor check

def test_divide_counts_known_answer():
    f_out = 4.0e9
    out_edges = np.arange(0.1e-9, 40e-9, 1 / f_out)
    fb_edges = [1.05e-9, 9.05e-9, 17.05e-9, 25.05e-9]
    assert measure.divide_counts(fb_edges, out_edges) == [32, 32, 32]


def test_divide_counts_catches_half_rate():
    out_edges = np.arange(0.1e-9, 40e-9, 0.5e-9)
    fb_edges = [1.05e-9, 9.05e-9, 17.05e-9]
    assert measure.divide_counts(fb_edges, out_edges) == [16, 16]


def test_divide_counts_needs_two_edges():
    with pytest.raises(measure.WaveformError):
        measure.divide_counts([1e-9], np.arange(0, 10e-9, 0.25e-9))


def pump_pulses(edges, errors, amps=260e-6):
    """A pump current that sources or sinks amps for the length of each error."""
    time = np.linspace(0, edges[-1] + 8e-9, 40001)
    current = np.zeros_like(time)
    for edge, error in zip(edges, errors):
        inside = (time > edge) & (time < edge + abs(error))
        current += np.where(inside, np.sign(error) * amps, 0.0)
    return time, current


@pytest.mark.parametrize("errors", [[80e-12, -60e-12, 150e-12], [-150e-12, 60e-12, -80e-12]])
def test_correction_signs_right(errors):
    edges = np.array([4e-9, 12e-9, 20e-9])
    time, current = pump_pulses(edges, errors)
    assert measure.correction_signs(edges, errors, time, current) == [True, True, True]


def test_correction_signs_catch_a_swapped_pump():
    edges = np.array([4e-9, 12e-9, 20e-9])
    errors = [80e-12, -60e-12, 150e-12]
    time, current = pump_pulses(edges, errors, amps=-260e-6)
    assert measure.correction_signs(edges, errors, time, current) == [False, False, False]


def test_correction_signs_see_a_leak_against_the_pulse():
    edges = np.array([4e-9, 12e-9, 20e-9])
    errors = [80e-12, -60e-12, 150e-12]
    time, current = pump_pulses(edges, errors)
    current = current - 5e-6
    assert measure.correction_signs(edges, errors, time, current) == [False, True, False]


def test_correction_signs_skip_small_errors_and_the_end():
    edges = np.array([4e-9, 12e-9, 20e-9])
    errors = [5e-12, -60e-12, 150e-12]
    time, current = pump_pulses(edges, errors)
    time, current = time[time < 24e-9], current[time < 24e-9]
    assert measure.correction_signs(edges, errors, time, current) == [True]


def test_correction_signs_need_an_error():
    edges = np.array([4e-9, 12e-9])
    time, current = pump_pulses(edges, [1e-12, -2e-12])
    with pytest.raises(measure.WaveformError):
        measure.correction_signs(edges, [1e-12, -2e-12], time, current)
