# ============================================================================
# test_flow.py        checks of the flow bench's report parsing
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases"

# Loaded by path, because flow/ at the root would shadow a plain import
spec = importlib.util.spec_from_file_location("flow_bench", HERE.parent / "bench" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / f"flow_{name}.txt").read_text()


# ---------------------------------------------------------------- sessions

def test_slow_session_slack_and_endpoints():
    found = flow.timing(case("sta_slow"), "slow")
    assert found["setup"] == (0.9461, "fit_high[0]$_DFFE_PN0P_", "fit_above[15]$_DFFE_PN0P_")
    assert found["hold"] == (0.2789, "reset_sync[1]$_DFF_PN0_", "fbq_sync[0]$_DFF_PN0_")


def test_negative_hold_slack_is_kept():
    found = flow.timing(case("sta_fast"), "fast")
    assert found["setup"][0] == pytest.approx(1.717)
    assert found["hold"] == (-0.0214, "we", "lockcnt_reg[7]$_DFFE_PN1P_")


def test_slow_session_layout():
    found = flow.layout(case("sta_slow"), "slow")
    assert found["unrouted nets"] == 0
    assert found["logic cells"] == 5580
    assert found["cell area"] == pytest.approx(53576.384)
    assert found["antennas"] == 0


def test_missing_hold_section_raises():
    with pytest.raises(flow.FlowError, match="section 'hold' is missing"):
        flow.timing(case("sta_no_hold"), "fast")


def test_garbled_slack_line_raises():
    with pytest.raises(flow.FlowError, match="unreadable number"):
        flow.timing(case("sta_garbled"), "fast")


def test_loaded_driver_without_parasitics_raises():
    with pytest.raises(flow.FlowError, match="clkload9/Y"):
        flow.timing(case("sta_unannotated"), "slow")


def test_unconstrained_endpoint_raises():
    with pytest.raises(flow.FlowError, match="unconstrained endpoints"):
        flow.timing(case("sta_unconstrained"), "fast")


def test_fast_session_has_no_layout_section():
    with pytest.raises(flow.FlowError, match="section 'layout' is missing"):
        flow.layout(case("sta_fast"), "fast")


def test_missing_antenna_line_raises():
    text = case("sta_slow").replace("[INFO ANT-0001] Found 0 pin violations.\n", "")
    with pytest.raises(flow.FlowError, match="antenna pins"):
        flow.layout(text, "slow")


# ---------------------------------------------------------------- route

def test_last_route_count_matches_report():
    assert flow.route_violations(case("route"), case("route_drc"), "route") == 2


def test_route_count_against_empty_report_raises():
    with pytest.raises(flow.FlowError, match="counts 2 violations and its DRC report lists 0"):
        flow.route_violations(case("route"), "", "route")


def test_garbled_route_count_raises():
    with pytest.raises(flow.FlowError, match="unreadable violation count"):
        flow.route_violations(case("route_garbled"), "", "route")


def test_route_log_without_count_raises():
    with pytest.raises(flow.FlowError, match="no 'Number of violations' line"):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "", "route")
