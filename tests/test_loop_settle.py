# ============================================================================
# test_loop_settle.py        settling-run figures read from the phase
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import loop  # noqa: E402
import measure  # noqa: E402

VDD       = 1.8
T_REF     = 8e-9
REF_DELAY = 2.45e-9
REF_EDGE  = 50e-12
START     = -7.5
GRID      = 10e-12
CYCLES    = 26
OFFSET    = 1.5e-5     # relative frequency error of the ramp
SUPPLY_MA = 12.5


def record(offset=OFFSET, fb_shift=0.0, phase_shift=0.0, grid=GRID):
    """Settling record of a phase ramp, fb drawn as Bfb draws it, and a pulse reference.

    fb_shift moves fb's waveform against the phase, in output cycles, and
    phase_shift moves the saved phase against fb.
    """
    frequency = 4.0e9 * (1 + offset)
    time = np.arange(0.0, REF_DELAY + CYCLES * T_REF, grid)
    phase = START + frequency * time
    fb = VDD / 2 + VDD / 2 * np.tanh(12 * np.sin(2 * np.pi * (phase - fb_shift) / 32))
    ref = np.zeros_like(time)
    for edge in REF_DELAY + T_REF * np.arange(CYCLES):
        ref += VDD * (np.clip((time - edge) / REF_EDGE, 0, 1) - np.clip((time - edge - T_REF / 2) / REF_EDGE, 0, 1))
    return {
        "time": time,
        "v(ref)": ref,
        "v(fb)": fb,
        "i(vdd)": np.full_like(time, -SUPPLY_MA * 1e-3),
        "v(vdd)": np.full_like(time, VDD),
        "v(vctrl)": np.full_like(time, 0.72),
        "v(locked)": np.zeros_like(time),
        loop.PHASE: phase + phase_shift,
    }


def expected_errors(offset=OFFSET):
    """fb minus ref at each reference edge, from the ramp's own formula."""
    frequency = 4.0e9 * (1 + offset)
    ref = REF_DELAY + REF_EDGE / 2 + T_REF * np.arange(CYCLES)
    fb = (32 * np.arange(CYCLES) - START) / frequency
    return fb - ref


def test_known_answer():
    figures, gap = loop.settle_figures(record(), VDD)
    errors = expected_errors()[-measure.CYCLES:]
    assert np.allclose(figures.phase_error_ps, expected_errors() * 1e12, atol=0.01)
    assert figures.phase_mean_ps == pytest.approx(errors.mean() * 1e12, abs=0.01)
    assert figures.static_phase_ps == pytest.approx(abs(errors.mean()) * 1e12, abs=0.01)
    assert figures.wander_ps == pytest.approx(np.ptp(errors) * 1e12, abs=0.01)
    assert figures.freq_error_pct == pytest.approx(OFFSET * 100, rel=1e-4)
    assert figures.power_mw == pytest.approx(SUPPLY_MA * VDD, rel=1e-6)
    assert gap < 1e-12


def test_sign_of_the_frequency_error_kept_in_the_phase():
    fast, _ = loop.settle_figures(record(OFFSET), VDD)
    slow, _ = loop.settle_figures(record(-OFFSET), VDD)
    assert fast.f_out_ghz > 4.0 > slow.f_out_ghz
    assert np.all(np.diff(fast.phase_error_ps) < 0) and np.all(np.diff(slow.phase_error_ps) > 0)


def test_coarse_steps_read_like_fine_ones():
    fine, _ = loop.settle_figures(record(), VDD)
    coarse, gap = loop.settle_figures(record(grid=50e-12), VDD)
    assert coarse.static_phase_ps == pytest.approx(fine.static_phase_ps, abs=0.05)
    assert coarse.wander_ps == pytest.approx(fine.wander_ps, abs=0.05)
    assert gap < 2e-12


@pytest.mark.parametrize("shift", [1.0, -1.0, 8.0, 16.0])
def test_wrong_edge_offset_caught(shift):
    with pytest.raises(measure.WaveformError):
        loop.settle_figures(record(fb_shift=shift), VDD)
    with pytest.raises(measure.WaveformError):
        loop.settle_figures(record(phase_shift=shift), VDD)


@pytest.mark.parametrize("edge", [0, -1])
def test_single_stray_edge_caught_at_either_end(edge):
    data = record()
    rising = np.flatnonzero((data["v(fb)"][:-1] < VDD / 2) & (data["v(fb)"][1:] >= VDD / 2))[edge]
    data["v(fb)"][rising - 3:rising + 1] = VDD
    with pytest.raises(measure.WaveformError):
        loop.settle_figures(data, VDD)


def test_missing_phase_fails():
    data = record()
    del data[loop.PHASE]
    with pytest.raises(measure.WaveformError):
        loop.settle_figures(data, VDD)


def test_stalled_phase_fails():
    data = record()
    data[loop.PHASE][5000:5010] = data[loop.PHASE][5000]
    with pytest.raises(measure.WaveformError):
        loop.settle_figures(data, VDD)


def write(path, names, data, rows=slice(None)):
    with path.open("w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row in np.column_stack([data["time"]] + [data[name] for name in names])[rows]:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_record_files_read_together(tmp_path):
    data = record(grid=50e-12)
    write(tmp_path / "loop.txt", loop.SETTLE_SAVED, data)
    write(tmp_path / "phase.txt", [loop.PHASE], data)
    read = loop.read_settle(tmp_path)
    assert np.allclose(read[loop.PHASE], data[loop.PHASE], rtol=1e-11, atol=0)
    figures, _ = loop.settle_figures(read, VDD)
    assert figures.freq_error_pct == pytest.approx(OFFSET * 100, rel=1e-3)


def test_missing_or_garbled_phase_file_fails(tmp_path):
    data = record(grid=50e-12)
    write(tmp_path / "loop.txt", loop.SETTLE_SAVED, data)
    with pytest.raises(measure.WaveformError):
        loop.read_settle(tmp_path)
    write(tmp_path / "phase.txt", ["v(other)"], data | {"v(other)": data[loop.PHASE]})
    with pytest.raises(measure.WaveformError):
        loop.read_settle(tmp_path)
    write(tmp_path / "phase.txt", [loop.PHASE], data, rows=slice(1, None))
    with pytest.raises(measure.WaveformError):
        loop.read_settle(tmp_path)


# ---------------------------------------------------------------- stop rule

TAU = 0.702e-6     # 19.5 kOhm times 36 pF


def settling(settled, drift_ps, spread_ps=3.0):
    return measure.Settling(settled, spread_ps, drift_ps, 1000.0 if settled else None,
                            measure.BAND_PS, measure.DRIFT_PS)


def expected_stop(lead, tau):
    """Tail of lead / (2 pi 3 MHz tau) whose drift over 152 ns falls to 1.25 ps at the window's centre."""
    drift = abs(lead) / (2 * np.pi * 3e6 * tau) * 152e-9 / tau
    return 76e-9 + tau * np.log(drift / 1.25e-12)


@pytest.mark.parametrize("lead", [0.6e-9, -0.6e-9])
def test_stop_of_the_bench_start_either_sign(lead):
    assert loop.settle_stop(lead, TAU) == pytest.approx(1.5229e-6, rel=1e-4)
    assert loop.settle_stop(lead, TAU) == pytest.approx(expected_stop(lead, TAU), rel=1e-9)


@pytest.mark.parametrize("lead", [1.2e-9, -1.2e-9])
def test_twice_the_start_error_adds_tau_ln_2(lead):
    assert loop.settle_stop(lead, TAU) - loop.settle_stop(0.6e-9, TAU) == pytest.approx(TAU * np.log(2), rel=1e-9)


@pytest.mark.parametrize("tau", [0.53e-6, 0.89e-6, 1.2e-6])
def test_stop_follows_the_zero(tau):
    assert loop.settle_stop(0.6e-9, tau) == pytest.approx(expected_stop(0.6e-9, tau), rel=1e-9)


def test_stop_held_between_floor_and_cap():
    assert loop.settle_stop(1e-12, TAU) == loop.STOP_LEAST
    assert loop.settle_stop(10e-9, 1.8e-6) == loop.STOP_CAP


@pytest.mark.parametrize("lead, tau", [(0.6e-9, 0.0), (0.6e-9, -TAU), (float("nan"), TAU), (0.6e-9, None)])
def test_stop_without_a_zero_or_error_fails(lead, tau):
    with pytest.raises((ValueError, TypeError)):
        loop.settle_stop(lead, tau)


# ---------------------------------------------------------------- run again or stop

def test_settled_run_ends():
    assert loop.next_stop(settling(True, 0.4), 1.5e-6, 1, TAU) is None


@pytest.mark.parametrize("drift", [5.0, -5.0])
def test_unsettled_run_lengthened_by_its_drift(drift):
    assert loop.next_stop(settling(False, drift), 1.5e-6, 1, TAU) == pytest.approx(1.5e-6 + TAU * np.log(4), rel=1e-9)


def test_spread_failure_lengthens_by_tau_ln_2():
    longer = loop.next_stop(settling(False, 0.3, spread_ps=14.0), 1.5e-6, 1, TAU)
    assert longer == pytest.approx(1.5e-6 + TAU * np.log(2), rel=1e-9)


def test_no_run_past_the_cap_or_count():
    assert loop.next_stop(settling(False, 40.0), 3.5e-6, 1, TAU) == loop.STOP_CAP
    assert loop.next_stop(settling(False, 40.0), loop.STOP_CAP, 1, TAU) is None
    assert loop.next_stop(settling(False, 5.0), 1.5e-6, loop.SETTLE_RUNS, TAU) is None


@pytest.mark.parametrize("drift, tau", [(float("nan"), TAU), (5.0, 0.0)])
def test_next_stop_from_garbled_input_fails(drift, tau):
    with pytest.raises(ValueError):
        loop.next_stop(settling(False, drift), 1.5e-6, 1, tau)


# ---------------------------------------------------------------- unsettled figures refused

def test_unsettled_run_refused():
    with pytest.raises(loop.spicerun.SimulationError, match="unsettled"):
        loop.require_settled(settling(False, 2.6), 4e-6, 2)
    loop.require_settled(settling(True, 0.4), 1.5e-6, 1)


def test_settling_read_from_a_record_decides_the_next_run():
    # a ramp of 15 ppm drifts by 15e-6 * 152 ns = 2.28 ps across the window
    figures, _ = loop.settle_figures(record(), VDD)
    assert not figures.settling.settled
    assert abs(figures.settling.drift_ps) == pytest.approx(2.28, rel=1e-3)
    longer = loop.next_stop(figures.settling, 1.5e-6, 1, TAU)
    assert longer == pytest.approx(1.5e-6 + TAU * np.log(2), rel=1e-9)
    steeper, _ = loop.settle_figures(record(offset=4 * OFFSET), VDD)
    longer = loop.next_stop(steeper.settling, 1.5e-6, 1, TAU)
    assert longer == pytest.approx(1.5e-6 + TAU * np.log(4 * 2.28 / 1.25), rel=1e-3)
    with pytest.raises(loop.spicerun.SimulationError):
        loop.require_settled(figures.settling, 1.5e-6, 1)
    still, _ = loop.settle_figures(record(offset=1e-6), VDD)
    assert still.settling.settled
    assert loop.next_stop(still.settling, 1.5e-6, 1, TAU) is None


# ---------------------------------------------------------------- settled oscillator

EARLY = (17.4e-9, 25.4e-9)


def oscillator(early_ghz, late_ghz, change=0.0, stop=1.2e-6, grid=10e-12):
    """Output of an oscillator at early_ghz that moves to late_ghz at 100 ns, then ramps by change over the last 200 ns."""
    time = np.arange(0.0, stop, grid)
    frequency = np.where(time < 100e-9, early_ghz, late_ghz) * 1e9
    ramp = np.clip((time - (stop - 200e-9)) / 200e-9, 0, 1)
    frequency = frequency * (1 + change * ramp)
    phase = np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * grid)))
    return time, np.sin(2 * np.pi * phase + 0.3)


@pytest.mark.parametrize("early, late", [(4.0, 3.983), (3.983, 4.0)])
def test_settled_shift_known_answer_both_ways(early, late):
    time, out = oscillator(early, late)
    shift, creep = loop.settled_shift(time, out, EARLY)
    assert shift == pytest.approx(late / early, abs=2e-6)
    assert abs(creep) < 2e-6


@pytest.mark.parametrize("change", [4e-4, -4e-4])
def test_creep_across_the_tail_keeps_its_sign(change):
    time, out = oscillator(4.0, 3.983, change)
    _, creep = loop.settled_shift(time, out, EARLY)
    # the halves' means lie at a quarter and three quarters of the ramp
    assert creep == pytest.approx(change / 2, rel=0.02)


def test_early_window_inside_the_tail_fails():
    time, out = oscillator(4.0, 3.983)
    with pytest.raises(measure.WaveformError):
        loop.settled_shift(time, out, (1.05e-6, 1.06e-6))
    with pytest.raises(measure.WaveformError):
        loop.settled_shift(time, out, (25.4e-9, 17.4e-9))


def test_stopped_oscillator_fails():
    time, out = oscillator(4.0, 3.983)
    out[time > 1.0e-6] = 0.5
    with pytest.raises(measure.WaveformError):
        loop.settled_shift(time, out, EARLY)


def test_short_record_fails():
    time, out = oscillator(4.0, 3.983, stop=150e-9)
    with pytest.raises(measure.WaveformError):
        loop.settled_shift(time, out, EARLY)


def test_long_oscillator_deck_takes_its_values():
    deck = (Path(loop.ROOT) / "bench/loop_oscillator.spice").read_text()
    text = loop.spicerun.set_params(deck, loop.oscillator_values(5, 0.9))
    assert ".param bit0=1" in text and ".param bit2=1" in text and ".param bit1=0" in text
    assert ".param lock_v=0.90000" in text and ".param stop=1.2e-06" in text


@pytest.mark.parametrize("change", [1e-4, -1e-4])
def test_settled_oscillator_within_band_passes_both_ways(change):
    loop.require_settled_oscillator(change)


@pytest.mark.parametrize("change", [2e-4, -2e-4, float("nan")])
def test_oscillator_still_moving_fails(change):
    with pytest.raises(loop.spicerun.SimulationError, match="still moving"):
        loop.require_settled_oscillator(change)
