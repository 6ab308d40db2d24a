# ============================================================================
# test_spicerun.py        checks of the deck parameter setter
# ============================================================================

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import spicerun  # noqa: E402

DECK = """* bench
.include header.spice
.param vctrl=0.9
.param  Code = 11
R1 a 0 {vctrl}
"""


def test_named_default_replaced():
    text = spicerun.set_params(DECK, {"code": 31})
    assert ".param Code=31" in text
    assert ".param vctrl=0.9" in text


def test_every_default_replaced_once():
    text = spicerun.set_params(DECK, {"vctrl": 1.35, "code": 0})
    assert text.count(".param") == 2
    assert ".param vctrl=1.35" in text and ".param Code=0" in text


def test_unknown_parameter_fails():
    with pytest.raises(spicerun.SimulationError, match="tail"):
        spicerun.set_params(DECK, {"tail": 1})


def test_deck_without_defaults_fails():
    with pytest.raises(spicerun.SimulationError):
        spicerun.set_params("* bench\nR1 a 0 1k\n", {"vctrl": 1})


def test_numbers_read_with_prefix():
    assert spicerun.spice_number("2.5meg") == pytest.approx(2.5e6)
    assert spicerun.spice_number("13p") == pytest.approx(13e-12)
    with pytest.raises(ValueError):
        spicerun.spice_number("nan-ish")


def test_runs_give_way_unless_named_for_priority(monkeypatch):
    monkeypatch.setattr(spicerun, "priority_runs", {"settle"})
    assert spicerun.command("settle", "settle.spice") == ["ngspice", "-b", "settle.spice"]
    background = spicerun.command("check", "check.spice")
    assert background[:3] == ["nice", "-n", str(spicerun.BACKGROUND_NICE)]
    assert background[3:] == ["ngspice", "-b", "check.spice"]
    assert spicerun.BACKGROUND_NICE > 0


# ---------------------------------------------------------------- gmin fallbacks

LOG = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
"""


def test_gmin_fallbacks_counted(tmp_path):
    (tmp_path / "vtap.log").write_text(LOG)
    assert spicerun.gmin_fallbacks(tmp_path, "vtap") == 2


def test_gmin_fallback_tolerated_but_not_a_true_gmin_failure():
    tolerated = [line for line in LOG.splitlines() if re.search(spicerun.GMIN_FALLBACK, line)]
    assert tolerated == ["Warning: Dynamic gmin stepping failed"] * 2


def test_gmin_fallbacks_of_a_missing_log_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        spicerun.gmin_fallbacks(tmp_path, "vtap")
