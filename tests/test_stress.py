# ============================================================================
# test_stress.py        checks of the device voltage measurement
# ============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import spicerun  # noqa: E402
import stress  # noqa: E402

FREQ = 4e9
STEP = 1e-12
PERIODS = 6

NETLIST = """* cells
.subckt bank p n b vdd vss
XC1 p xp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMS xp g xn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15
+ nf=4
XR1 xp b vss sky130_fd_pr__res_high_po w=0.35 l=40
XMP g b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.15 $ driver
.ends bank
.subckt buf inp inn vcm out vdd vss
XCI1 inp gp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCI2 inn gn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XM1 out gp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15
XM2 vdd gn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15
XMT tail vcm vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5
.ends buf
"""

DECK = """title
Xbank outp outn b0 vdd vss bank
Xout  outp outn vcm clk vdd 0 buf
"""


def sine(offset, amplitude, phase=0.0):
    return [offset + amplitude * math.sin(2 * math.pi * FREQ * index * STEP + phase)
            for index in range(int(PERIODS / FREQ / STEP) + 1)]


def waves(**nodes):
    time = [index * STEP for index in range(int(PERIODS / FREQ / STEP) + 1)]
    tank = {"time": time, "outp": sine(0.7, 0.7), "outn": sine(0.7, -0.7)}
    return {**tank, **nodes}


def nmos(name, d, g, s, b="0"):
    return stress.Device(name, "n", {"d": d, "g": g, "s": s, "b": b})


# ---------------------------------------------------------------- worst voltages

def test_known_waveform_pair():
    data = waves(drain=sine(1.1, 0.7), source=sine(1.1, -0.5), gate=sine(0.0, 0.0))
    voltage, forward = stress.worst(data, [nmos("x1", "drain", "gate", "source")])
    assert voltage[0] == pytest.approx(1.8, abs=2e-3)
    assert voltage[1:] == ("x1", "gd")
    assert forward[0] == pytest.approx(-0.4, abs=2e-3)
    assert forward[2] == "db"


def test_drain_to_source_in_antiphase():
    data = waves(drain=sine(0.9, 0.6), source=sine(0.9, -0.6), gate=sine(0.9, 0.0))
    voltage, _ = stress.worst(data, [nmos("x1", "drain", "gate", "source", "source")])
    assert voltage[0] == pytest.approx(1.2, abs=2e-3)
    assert voltage[2] == "ds"


def test_gate_to_well_of_a_varactor_finger():
    # source and drain lifted to 0.25 V, the well at ctrl 0.1 V lower, so the oxide sees most across gate and well
    data = waves(gate=sine(1.4, 0.65), diffusion=sine(0.25, 0.0), well=sine(0.15, 0.0))
    device = stress.Device("xv", "p", {"d": "diffusion", "g": "gate", "s": "diffusion", "b": "well"})
    voltage, _ = stress.worst(data, [device])
    assert voltage[0] == pytest.approx(1.9, abs=2e-3)
    assert voltage[1:] == ("xv", "gb")


def test_pmos_diffusion_above_its_well():
    data = waves(drain=sine(0.7, 0.75), well=sine(1.35, 0.0), gate=sine(0.7, -0.75))
    device = stress.Device("xp", "p", {"d": "drain", "g": "gate", "s": "well", "b": "well"})
    _, forward = stress.worst(data, [device])
    assert forward[0] == pytest.approx(0.1, abs=2e-3)
    assert forward[1:] == ("xp", "db")


def test_nmos_body_above_its_source():
    data = waves(drain=sine(0.5, 0.0), source=sine(0.1, 0.2), gate=sine(0.5, 0.0), body=sine(0.15, 0.0))
    _, forward = stress.worst(data, [nmos("xn", "drain", "gate", "source", "body")])
    assert forward[0] == pytest.approx(0.25, abs=2e-3)
    assert forward[2] == "sb"


def test_worst_of_two_in_both_orders():
    data = waves(a=sine(0.75, 0.75), b=sine(0.85, 0.85), low=sine(-0.1, 0.0), high=sine(0.2, 0.0))
    first = nmos("first", "a", "0", "0", "high")
    second = nmos("second", "b", "0", "0", "low")
    for order in ([first, second], [second, first]):
        voltage, forward = stress.worst(data, order)
        assert voltage[0] == pytest.approx(1.7, abs=2e-3)
        assert voltage[1] == "second"
        assert forward[0] == pytest.approx(0.2, abs=2e-3)
        assert forward[1] == "first"


def test_only_whole_cycles_count():
    gate = sine(0.0, 0.0)
    gate[10] = 5.0
    data = waves(drain=sine(1.0, 0.3), gate=gate)
    voltage, _ = stress.worst(data, [nmos("x1", "drain", "gate", "0")])
    assert voltage[0] == pytest.approx(1.3, abs=2e-3)


def test_missing_node_fails():
    data = waves(drain=sine(1.0, 0.3), gate=sine(0.0, 0.0))
    with pytest.raises(spicerun.SimulationError, match="xbank.xp9"):
        stress.worst(data, [nmos("x1", "drain", "gate", "xbank.xp9")])


def test_too_few_cycles_fail():
    data = waves(drain=sine(1.0, 0.3), gate=sine(0.0, 0.0))
    with pytest.raises(spicerun.SimulationError, match="whole cycles"):
        stress.worst(data, [nmos("x1", "drain", "gate", "0")], cycles=PERIODS + 1)


# ---------------------------------------------------------------- netlists

def test_devices_and_their_nodes_from_the_netlist():
    found = stress.tank_devices(DECK, NETLIST, [("xbank", "bank", False), ("xout", "buf", True)])
    nodes = {device.name: (device.kind, device.nodes) for device in found}
    assert nodes == {
        "xbank.xms": ("n", {"d": "xbank.xp", "g": "xbank.g", "s": "xbank.xn", "b": "vss"}),
        "xbank.xmp": ("p", {"d": "xbank.g", "g": "b0", "s": "vdd", "b": "vdd"}),
        "xout.xm1": ("n", {"d": "clk", "g": "xout.gp", "s": "xout.tail", "b": "0"}),
        "xout.xm2": ("n", {"d": "vdd", "g": "xout.gn", "s": "xout.tail", "b": "0"}),
    }


def test_missing_cell_fails():
    with pytest.raises(spicerun.SimulationError, match="outbuf"):
        stress.tank_devices(DECK, NETLIST, [("xout", "outbuf", True)])


def test_missing_instance_fails():
    with pytest.raises(spicerun.SimulationError, match="xvar"):
        stress.tank_devices(DECK, NETLIST, [("xvar", "bank", False)])


def test_instance_with_wrong_port_count_fails():
    with pytest.raises(spicerun.SimulationError, match="ports"):
        stress.tank_devices("title\nXbank outp outn b0 vdd bank\n", NETLIST, [("xbank", "bank", False)])


LEVEL = """.subckt bank_rc p n b vdd vss
Xinner p n nb vdd vss bank
Rb b nb 1k
.ends bank_rc
"""


def test_device_of_a_cell_inside_a_level_above():
    deck = "title\nXtop outp outn b0 vdd vss bank_rc\n"
    found = stress.placed(deck, *stress.devices(NETLIST, "bank"), "xtop.xinner", LEVEL)
    nodes = {device.name: device.nodes for device in found}
    assert nodes["xtop.xinner.xms"] == {"d": "xtop.xinner.xp", "g": "xtop.xinner.g",
                                        "s": "xtop.xinner.xn", "b": "vss"}
    assert nodes["xtop.xinner.xmp"]["g"] == "xtop.nb"


def test_missing_level_above_fails():
    deck = "title\nXtop outp outn b0 vdd vss bank_rc\n"
    with pytest.raises(spicerun.SimulationError, match="bank_rc"):
        stress.placed(deck, *stress.devices(NETLIST, "bank"), "xtop.xinner", "")


# ---------------------------------------------------------------- raw files

RAW = """Title: t
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(outp)\tvoltage
\t2\tv(xbank.xp0)\tvoltage
Values:
 0\t0.0
\t0.5
\t1.25
 1\t1e-12
\t0.75
\t-0.5
"""


def test_raw_file_by_name(tmp_path):
    path = tmp_path / "stress.raw"
    path.write_text(RAW)
    assert stress.read_raw(path) == {"time": [0.0, 1e-12], "outp": [0.5, 0.75], "xbank.xp0": [1.25, -0.5]}


def test_short_raw_file_fails(tmp_path):
    path = tmp_path / "stress.raw"
    path.write_text(RAW.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(spicerun.SimulationError, match="numbers"):
        stress.read_raw(path)


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "stress.raw"
    path.write_text(RAW.replace("-0.5", "-0.5x"))
    with pytest.raises(spicerun.SimulationError):
        stress.read_raw(path)
