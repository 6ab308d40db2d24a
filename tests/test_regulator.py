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
