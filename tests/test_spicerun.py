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


# ---------------------------------------------------------------- operating-point fallbacks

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

# the stress deck's operating point at ss, -40 C and 1.71 V
RECOVERED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
swing = 1.25
"""

UNRECOVERED = RECOVERED.replace("Note: Transient op finished successfully", "Warning: Transient op failed")


def test_failed_methods_excused_only_by_a_later_success():
    assert spicerun.recovered_op_steps(LOG.splitlines()) == [1]
    assert spicerun.recovered_op_steps(RECOVERED.splitlines()) == [1, 3, 5]
    assert spicerun.recovered_op_steps(UNRECOVERED.splitlines()) == []
    assert spicerun.recovered_op_steps([]) == []


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """run() on a stand-in ngspice that prints a given log."""
    for key, value in {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice", "SIGNOFF_DIR": str(tmp_path),
                       "SIGNOFF_VDD": "1.71", "SIGNOFF_TEMP": "-40"}.items():
        monkeypatch.setenv(key, value)

    def use(text):
        (tmp_path / "printed.log").write_text(text)
        monkeypatch.setattr(spicerun, "command", lambda name, deck: ["cat", str(tmp_path / "printed.log")])
    return use


def test_recovered_operating_point_runs_and_is_counted(fake_ngspice, capsys):
    fake_ngspice(RECOVERED)
    figures, _, _ = spicerun.run("stress", "* deck\n")
    assert figures == {"swing": 1.25}
    assert "stress: 3 failed stepping methods" in capsys.readouterr().out


def test_operating_point_that_no_method_reaches_fails(fake_ngspice):
    fake_ngspice(UNRECOVERED)
    with pytest.raises(spicerun.SimulationError, match="source stepping failed"):
        spicerun.run("stress", "* deck\n")


def test_failure_after_the_last_success_fails(fake_ngspice):
    fake_ngspice(LOG)
    with pytest.raises(spicerun.SimulationError, match="True gmin stepping failed"):
        spicerun.run("vtap", "* deck\n")
