# ============================================================================
# test_vco.py        checks of the oscillator bench measurements
# ============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import spicerun  # noqa: E402
import vco  # noqa: E402

FREQ = 4e9
STEP = 5e-12
SAMPLED = math.cos(math.pi * FREQ * STEP)


def tank(stop, amplitude, current=lambda time: 0.0, phase=0.0):
    """Rows of time, outp, outn and a current, with a differential sine of the given envelope."""
    rows = []
    for index in range(int(round(stop / STEP)) + 1):
        time = index * STEP
        half = amplitude(time) * math.sin(2 * math.pi * FREQ * time + phase) / 2
        rows.append([time, 0.8 + half, 0.8 - half, current(time)])
    return rows


# Peaks of a sine sampled every STEP read low by SAMPLED at worst, in the
# growing cycles and the final ones alike.
def growth(start, tau, final=1.0):
    return lambda time: final * (1 - math.exp(-(time - start) / tau)) if time > start else 1e-4


# ---------------------------------------------------------------- ctrl current

def test_cycle_mean_keeps_the_dc_part():
    rows = tank(70e-9, lambda time: 1.0, lambda time: 13e-9 + 2e-6 * math.sin(2 * math.pi * FREQ * time + 0.7),
                phase=0.3)
    assert vco.cycle_mean(rows, 3, 10.1e-9, 200) == pytest.approx(13e-9, rel=0.02)


def test_cycle_mean_keeps_the_sign():
    rows = tank(60e-9, lambda time: 1.0, lambda time: -32e-9 + 1e-6 * math.cos(2 * math.pi * FREQ * time))
    assert vco.cycle_mean(rows, 3, 5e-9, 100) == pytest.approx(-32e-9, rel=0.02)


def test_cycle_mean_needs_every_cycle():
    rows = tank(20e-9, lambda time: 1.0, lambda time: 1e-9)
    with pytest.raises(spicerun.SimulationError):
        vco.cycle_mean(rows, 3, 10e-9, 200)


def guarded(stop, supply):
    rows = tank(stop, lambda time: 1.0, lambda time: 5e-9)
    return [row + [supply(row[0])] for row in rows]


def test_settled_cycle_mean_reads_a_steady_supply():
    rows = guarded(70e-9, lambda time: 1.4 + 1e-4 * math.sin(2 * math.pi * FREQ * time))
    assert vco.settled_cycle_mean(rows, 3, 10e-9, 200, guard=4) == pytest.approx(5e-9, rel=0.02)


@pytest.mark.parametrize("slope", [1e4, -1e4])
def test_settled_cycle_mean_fails_while_the_supply_moves(slope):
    rows = guarded(70e-9, lambda time: 1.4 + slope * time)
    with pytest.raises(spicerun.SimulationError):
        vco.settled_cycle_mean(rows, 3, 10e-9, 200, guard=4)


# ---------------------------------------------------------------- start-up

def test_startup_time_of_a_known_envelope():
    rows = tank(600e-9, growth(10e-9, 100e-9, 1.2))
    delay, final = vco.startup_time(rows, 10e-9)
    assert final == pytest.approx(1.2, rel=0.01)
    assert delay == pytest.approx(-100e-9 * math.log(1 - 0.9 * final / (1.2 * SAMPLED)), abs=0.3e-9)


def test_startup_time_counts_from_the_enable():
    rows = tank(600e-9, growth(50e-9, 50e-9))
    delay, final = vco.startup_time(rows, 20e-9)
    assert delay == pytest.approx(30e-9 - 50e-9 * math.log(1 - 0.9 * final / SAMPLED), abs=0.3e-9)


def test_startup_time_fails_while_still_growing():
    rows = tank(600e-9, growth(10e-9, 300e-9))
    with pytest.raises(spicerun.SimulationError, match="moving"):
        vco.startup_time(rows, 10e-9)


def test_startup_time_fails_without_oscillation():
    rows = [[index * STEP, 0.8, 0.8, 0.0] for index in range(1000)]
    with pytest.raises(spicerun.SimulationError):
        vco.startup_time(rows, 1e-9)


def test_rising_edge_interpolates():
    rows = [[0.0, 0, 0, 0.0], [1e-9, 0, 0, 0.0], [1.1e-9, 0, 0, 1.8], [2e-9, 0, 0, 1.8]]
    assert vco.rising_edge(rows, 3, 0.9) == pytest.approx(1.05e-9)
    with pytest.raises(spicerun.SimulationError):
        vco.rising_edge(rows, 3, 2.0)


# ---------------------------------------------------------------- drift

def test_largest_change_in_either_order():
    assert vco.largest_change([4.16, 3.99, 3.85]) == pytest.approx(0.31)
    assert vco.largest_change([3.85, 3.99, 4.16]) == pytest.approx(0.31)
    assert vco.largest_change([3.99, 3.97, 4.01, 3.98]) == pytest.approx(0.04)
    with pytest.raises(spicerun.SimulationError):
        vco.largest_change([4.0])


def test_band_bits():
    assert vco.band_bits(6) == {"bit0": 0, "bit1": 1, "bit2": 1, "bit3": 0}
    assert vco.band_bits(9) == {"bit0": 1, "bit1": 0, "bit2": 0, "bit3": 1}


# ---------------------------------------------------------------- files

def test_read_garbled_file_fails(tmp_path):
    path = tmp_path / "check.txt"
    path.write_text("0 0 0.8 0 0.8 0 1e-9\n1e-12 1e-12 0.81 1e-12 nan? 1e-12 1e-9\n")
    with pytest.raises(spicerun.SimulationError):
        vco.read(path, 3)


def test_read_short_line_fails(tmp_path):
    path = tmp_path / "check.txt"
    path.write_text("0 0 0.8 0 0.8 0 1e-9\n1e-12 1e-12 0.81\n2e-12 2e-12 0.82 2e-12 0.78 2e-12 1e-9\n")
    with pytest.raises(spicerun.SimulationError):
        vco.read(path, 3)


def test_read_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        vco.read(tmp_path / "none.txt", 3)


# ---------------------------------------------------------------- band search
# Search-tap frequencies of the 16 bands at tt, ss and ff (vco bench, schematic).

TAPS = {
    "tt": [4.1852, 4.1386, 4.0941, 4.0502, 4.0094, 3.9681, 3.9289, 3.8899,
           3.8545, 3.8178, 3.7828, 3.7481, 3.7158, 3.6829, 3.6516, 3.6205],
    "ss": [4.2503, 4.1978, 4.1489, 4.0997, 4.0549, 4.0085, 3.9654, 3.9219,
           3.8841, 3.8430, 3.8039, 3.7650, 3.7299, 3.6931, 3.6585, 3.6235],
    "ff": [4.1437, 4.1036, 4.0646, 4.0267, 3.9900, 3.9541, 3.9192, 3.8852,
           3.8523, 3.8199, 3.7886, 3.7579, 3.7279, 3.6986, 3.6701, 3.6421],
}


def search(table):
    swept, rounds = {}, 0
    while codes := vco.next_bands(swept):
        assert len(codes) <= vco.MAX_RUNS and not set(codes) & set(swept)
        swept.update({code: table[code] for code in codes})
        rounds += 1
    return vco.nearest_band(swept), rounds


@pytest.mark.parametrize("corner, preset", [("tt", 4), ("ss", 5), ("ff", 4)])
def test_search_finds_the_nearest_band(corner, preset):
    table = TAPS[corner]
    found, rounds = search(table)
    assert found == preset == min(range(16), key=lambda code: abs(table[code] - 4.0))
    assert rounds <= 3


def test_search_keeps_the_nearer_of_the_two():
    assert search([4.29 - 0.04 * code for code in range(16)])[0] == 7
    assert search([4.31 - 0.04 * code for code in range(16)])[0] == 8


def test_search_stops_at_an_end_band():
    assert search([3.99 - 0.04 * code for code in range(16)]) == (0, 1)
    assert search([4.70 - 0.04 * code for code in range(16)]) == (15, 1)


def test_search_fails_on_a_garbled_frequency():
    with pytest.raises(spicerun.SimulationError):
        vco.next_bands({0: 4.1e9, 15: 3.6})
    with pytest.raises(spicerun.SimulationError):
        vco.next_bands({0: float("nan"), 15: 3.6})
    with pytest.raises(spicerun.SimulationError):
        vco.nearest_band({})
