# ============================================================================
# test_crossings_table.py        checks of the crossing record table
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "crossings"))
import table  # noqa: E402

COLD = """row band_low, not measured: 1 of 1 runs gave no value: at cold, the command of bench vco exited with 1
row regulator_step_4ma5, missed on the schematic: 17.468 mV (at most 10) at cold
row win_in_lock, met on the schematic: 0 (at most 0) at cold
Not a sign-off.
"""

HOT = """row band_low, met on the schematic: 3.62734 GHz (at most 3.9) at hot
row regulator_step_4ma5, met on the schematic: 7.307 mV (at most 10) at hot
row jitter_stretch, met on the schematic (stretch): 1.1 ps (at most 1.2) at hot
row reference_voltage, met on the schematic: 0.7499 V (at least 0.738, at most 0.776) at hot temp=105 vdd=1.71; 4 values from 0.7499 to 0.7572
row cml_clock_margin_hot_low, met on the schematic: 2.181 (at least 1.5) at hot temp=105 vdd=1.71
"""


def write(folder, **logs):
    for name, text in logs.items():
        (folder / f"{name}.log").write_text(text)


def test_rows_and_statuses_in_crossing_order(tmp_path):
    write(tmp_path, cold=COLD, hot=HOT)
    lines = table.table(tmp_path, ["cold", "hot"]).splitlines()
    assert lines[0] == "| Row | Limit | cold | hot |"
    assert "| band_low | at most 3.9 | not measured | 3.627 GHz |" in lines
    assert "| regulator_step_4ma5 | at most 10 | **17.47 mV, missed** | 7.307 mV |" in lines
    assert "| win_in_lock | at most 0 | 0 | not run |" in lines
    assert "| jitter_stretch | at most 1.2 | not run | 1.1 ps |" in lines
    assert ("| reference_voltage | at least 0.738, at most 0.776 | not run | "
            "0.7499 V at temp=105 vdd=1.71, worst of 4 |") in lines
    assert "| cml_clock_margin_hot_low | at least 1.5 | not run | 2.181 at temp=105 vdd=1.71 |" in lines


def test_swapped_crossing_order_swaps_columns(tmp_path):
    write(tmp_path, cold=COLD, hot=HOT)
    lines = table.table(tmp_path, ["hot", "cold"]).splitlines()
    assert "| regulator_step_4ma5 | at most 10 | 7.307 mV | **17.47 mV, missed** |" in lines


def test_unread_row_line_fails(tmp_path):
    write(tmp_path, cold=COLD + "row vco_drift, met: forty MHz\n")
    with pytest.raises(table.RecordError, match="vco_drift"):
        table.table(tmp_path, ["cold"])


def test_figure_of_another_corner_fails(tmp_path):
    write(tmp_path, cold=HOT)
    with pytest.raises(table.RecordError):
        table.table(tmp_path, ["cold"])


def test_missing_or_empty_log_fails(tmp_path):
    with pytest.raises(OSError):
        table.table(tmp_path, ["cold"])
    write(tmp_path, cold="Not a sign-off.\n")
    with pytest.raises(table.RecordError):
        table.table(tmp_path, ["cold"])
