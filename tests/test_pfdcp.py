# ============================================================================
# test_pfdcp.py        checks of the pump and detector measurements
# ============================================================================

import sys
import threading
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import pfdcp  # noqa: E402

VOLTS = np.round(np.arange(0.45, 1.3501, 0.025), 6)


def flat(current):
    return np.full(VOLTS.size, float(current))


def write_sweep(path, header, rows):
    lines = ["  ".join(header)] + ["  ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------- mismatch

def test_mismatch_of_known_currents():
    assert pfdcp.mismatch_pct([100.0], [90.0])[0] == pytest.approx(200 * 10 / 190)
    assert pfdcp.mismatch_pct([90.0], [100.0])[0] == pytest.approx(200 * 10 / 190)


def test_mismatch_refuses_wrong_sign_or_zero():
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.mismatch_pct([260.0], [-260.0])
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.mismatch_pct([0.0], [260.0])
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.mismatch_pct([260.0, 250.0], [260.0])


def test_worst_mismatch_picks_code_and_voltage_in_either_order():
    sagging = flat(500.0)
    sagging[-1] = 470.0                           # up source short of headroom at 1.35 V
    curves = [(0, (VOLTS, flat(125.0), flat(124.0))), (31, (VOLTS, sagging, flat(500.0)))]
    for order in (curves, curves[::-1]):
        worst, code, volts, each = pfdcp.worst_mismatch(dict(order))
        assert worst == pytest.approx(200 * 30 / 970)
        assert code == 31
        assert volts == pytest.approx(1.35)
        assert each[0] == pytest.approx(200 * 1 / 249)


def test_worst_mismatch_picks_low_end_of_sweep():
    down = flat(260.0)
    down[0] = 240.0                               # sink short of headroom at 0.45 V
    worst, code, volts, _ = pfdcp.worst_mismatch({11: (VOLTS, flat(260.0), down)})
    assert (code, volts) == (11, pytest.approx(0.45))
    assert worst == pytest.approx(200 * 20 / 500)


def test_worst_mismatch_ignores_points_outside_range():
    volts = np.append(VOLTS, 1.5)
    up = np.append(flat(260.0), 100.0)
    worst, _, _, _ = pfdcp.worst_mismatch({11: (volts, up, np.append(flat(260.0), 260.0))})
    assert worst == pytest.approx(0.0)


def test_worst_mismatch_needs_whole_range():
    short = VOLTS[VOLTS <= 1.2]
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.worst_mismatch({11: (short, np.full(short.size, 260.0), np.full(short.size, 260.0))})
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.worst_mismatch({})


def test_value_at_known_point_and_missing_point():
    currents = 250.0 + 10.0 * VOLTS
    assert pfdcp.value_at(VOLTS, currents, 0.9) == pytest.approx(259.0)
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.value_at(VOLTS, currents, 0.91)


# ---------------------------------------------------------------- sweep file

def test_read_sweep_known_file(tmp_path):
    path = write_sweep(tmp_path / "pump.txt", ["v-sweep", "mid_up_ua", "mid_dn_ua"],
                       [(0.45, 255.0, 256.0), (0.9, 262.5, 262.0), (1.35, 261.0, 263.0)])
    volts, vectors = pfdcp.read_sweep(path, ["mid_up_ua", "mid_dn_ua"])
    assert list(volts) == [0.45, 0.9, 1.35]
    assert vectors["mid_dn_ua"][1] == pytest.approx(262.0)
    assert vectors["mid_up_ua"][2] == pytest.approx(261.0)


def test_read_sweep_rejects_garbled_files(tmp_path):
    names = ["mid_up_ua", "mid_dn_ua"]
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.read_sweep(tmp_path / "absent.txt", names)
    bad = tmp_path / "bad.txt"
    cases = [
        "v-sweep mid_up_ua mid_dn_ua\n0.45 255 256\n0.9 262 nan_text\n",
        "v-sweep mid_up_ua mid_dn_ua\n0.45 255 256\n0.9 262\n",
        "v-sweep mid_up_ua\n0.45 255\n0.9 262\n",
        "0.45 255 256\n0.9 262 262\n1.35 261 263\n",
        "v-sweep mid_up_ua mid_dn_ua\n0.9 255 256\n0.45 262 262\n",
        "v-sweep mid_up_ua mid_dn_ua\n0.45 255 256\n0.9 nan 262\n",
        "v-sweep mid_up_ua mid_dn_ua\n",
    ]
    for text in cases:
        bad.write_text(text)
        with pytest.raises(pfdcp.MeasureError):
            pfdcp.read_sweep(bad, names)


# ---------------------------------------------------------------- detector

def test_reset_pulse_known_edges():
    found = {"uprise": 33.30e-9, "dnrise": 33.34e-9, "upfall": 33.70e-9, "dnfall": 33.68e-9}
    assert pfdcp.reset_pulse(found) == pytest.approx(0.34e-9)


def test_reset_pulse_rejects_swapped_or_missing_edges():
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.reset_pulse({"uprise": 33.7e-9, "dnrise": 33.7e-9, "upfall": 33.3e-9, "dnfall": 33.3e-9})
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.reset_pulse({"uprise": 33.3e-9, "dnrise": 33.3e-9, "upfall": 33.7e-9})


def test_offset_search_steps_and_secant():
    assert pfdcp.next_offset([(0.0, -1e-15)]) == pytest.approx(pfdcp.OFFSET_STEP_PS)
    assert pfdcp.next_offset([(0.0, 1e-15)]) == pytest.approx(-pfdcp.OFFSET_STEP_PS)
    charge = lambda offset: 2e-15 * (offset - 7.0)     # noqa: E731
    assert pfdcp.next_offset([(0.0, charge(0.0)), (20.0, charge(20.0))]) == pytest.approx(7.0)
    assert pfdcp.next_offset([(20.0, charge(20.0)), (0.0, charge(0.0))]) == pytest.approx(7.0)
    assert pfdcp.next_offset([(0.0, 1e-15), (20.0, 1e-15)]) is None


def test_nearest_tap():
    assert pfdcp.nearest_tap(0.40) == 0
    assert pfdcp.nearest_tap(0.9) == 4
    assert pfdcp.nearest_tap(1.40) == 7


# ---------------------------------------------------------------- runs

def test_slots_hold_at_most_count_runs():
    inside, most, change, release = [0], [0], threading.Condition(), threading.Event()

    def fake_run(name):
        with change:
            inside[0] += 1
            most[0] = max(most[0], inside[0])
            change.notify_all()
        release.wait()
        with change:
            inside[0] -= 1
        return name

    slots = pfdcp.spicerun.Slots(2, fake_run)
    threads = [threading.Thread(target=slots.run, args=(f"run{index}",)) for index in range(5)]
    for thread in threads:
        thread.start()
    with change:
        assert change.wait_for(lambda: inside[0] == 2, timeout=10)
    release.set()
    for thread in threads:
        thread.join()
    assert most[0] == 2


def fake_jobs(monkeypatch, failing=None):
    def job(name):
        def run(*arguments):
            if name == failing:
                raise pfdcp.MeasureError(f"{name} failed")
            return name, arguments, 1.5
        return run
    monkeypatch.setattr(pfdcp, "lock_offset", job("offset"))
    monkeypatch.setattr(pfdcp, "force_run", job("force"))
    monkeypatch.setattr(pfdcp, "pump_curve", job("pump"))
    monkeypatch.setattr(pfdcp, "loop_run", job("stopped"))
    monkeypatch.setattr(pfdcp, "tap_run", job("tap"))


def test_run_all_returns_every_run(monkeypatch):
    fake_jobs(monkeypatch)
    results = pfdcp.run_all(4)
    assert sorted(results) == ["force", "offset", "pump0", "pump29", "pump63", "stopped", "tap"]
    assert results["pump63"] == ("pump", (63,), 1.5)
    assert results["force"] == ("force", (4,), 1.5)
    assert results["stopped"][1] == ("stopped", 0.0, True)


def test_run_all_fails_when_one_run_fails(monkeypatch):
    fake_jobs(monkeypatch, failing="pump")
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.run_all(4)


def fake_pump_run(monkeypatch, tmp_path, text):
    def plain(deck, name, values):
        assert deck == "pfdcp_pump" and values["code"] == 31
        (tmp_path / "pump.txt").write_text(text)
        return {}, tmp_path, 2.0
    monkeypatch.setattr(pfdcp.spicerun, "plain", plain)


def test_pump_curve_reads_currents(monkeypatch, tmp_path):
    text = "v-sweep up_ua dn_ua\n0.45 508.0 509.0\n0.9 509.0 509.5\n1.35 507.0 510.0\n"
    fake_pump_run(monkeypatch, tmp_path, text)
    (volts, up, dn), seconds = pfdcp.pump_curve(31)
    assert list(volts) == [0.45, 0.9, 1.35]
    assert (up[2], dn[2]) == (507.0, 510.0)
    assert seconds == 2.0


def test_pump_curve_refuses_a_swapped_column(monkeypatch, tmp_path):
    fake_pump_run(monkeypatch, tmp_path, "v-sweep up_ua high_dn_ua\n0.45 508 509\n0.9 509 509\n")
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.pump_curve(31)


def test_next_offset_keeps_to_the_bracket():
    # two small charges of one sign would extrapolate far past the zero
    points = [(0.556, -0.118e-15), (0.986, -0.082e-15), (1.961, 0.505e-15)]
    expected = 0.986 + 0.082 * (1.961 - 0.986) / (0.505 + 0.082)
    assert pfdcp.next_offset(points) == pytest.approx(expected)
    assert pfdcp.next_offset(points[::-1]) == pytest.approx(expected)
