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
