# ============================================================================
# stress.py        largest device voltages of the tank and loads
# ============================================================================

import re
from pathlib import Path

import spicerun

FET = re.compile(r"^sky130_fd_pr__([np])fet_", re.IGNORECASE)
MIM = re.compile(r"^sky130_fd_pr__cap_mim_", re.IGNORECASE)
PAIRS = (("g", "s"), ("g", "d"), ("d", "s"), ("g", "b"))
TERMINALS = ("d", "g", "s", "b")


class Device:
    def __init__(self, name, kind, nodes):
        self.name = name
        self.kind = kind
        self.nodes = nodes

    def __repr__(self):
        return f"Device({self.name}, {self.kind}, {self.nodes})"


# ---------------------------------------------------------------- netlists

def statements(text):
    """Lines of a netlist with continuations joined and comments dropped, in lower case."""
    lines = []
    for line in text.lower().splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise spicerun.SimulationError(f"continuation with nothing before it: {line!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, cell):
    """Ports and body statements of one .subckt in a netlist."""
    ports, body = None, []
    for line in statements(text):
        fields = line.split()
        if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == cell:
            ports = [field for field in fields[2:] if "=" not in field]
            continue
        if ports is not None:
            if fields[0] == ".ends":
                return ports, body
            body.append(fields)
    raise spicerun.SimulationError(f"no whole .subckt {cell}")


def instance(fields):
    """Nodes and model of an X line: the nodes run up to the first parameter or kit model."""
    nodes = []
    for field in fields[1:]:
        if "=" in field:
            break
        nodes.append(field)
    if len(nodes) < 2:
        raise spicerun.SimulationError(f"unparsed instance {' '.join(fields)}")
    return nodes[:-1], nodes[-1]


def devices(text, cell, inputs_only=False):
    """Kit MOSFETs of a cell as Device objects with the cell's own node names.

    With inputs_only, only those whose gate is a MIM coupling node of the
    ports inp or inn, as the divider and buffer inputs are.
    """
    ports, body = subcircuit(text, cell)
    coupled = set()
    for fields in body:
        if fields[0].startswith("x"):
            nodes, model = instance(fields)
            if MIM.match(model) and len(nodes) == 2 and {"inp", "inn"} & set(nodes):
                coupled |= set(nodes) - {"inp", "inn"}
    found = []
    for fields in body:
        if not fields[0].startswith("x"):
            continue
        nodes, model = instance(fields)
        match = FET.match(model)
        if not match:
            continue
        if len(nodes) != 4:
            raise spicerun.SimulationError(f"{cell}: {fields[0]} has {len(nodes)} nodes")
        terminals = dict(zip(TERMINALS, nodes))
        if inputs_only and terminals["g"] not in coupled:
            continue
        found.append(Device(fields[0], match.group(1), terminals))
    if inputs_only and not coupled:
        raise spicerun.SimulationError(f"{cell}: no MIM coupling on inp or inn")
    if not found:
        raise spicerun.SimulationError(f"{cell}: no kit MOSFET found")
    return ports, found


def instance_nets(deck_text, name, levels_text=""):
    """Nets of an instance as ngspice names them; a dotted name reaches into the levels above a cell.

    xvar.xdrawn is the instance xdrawn inside the subcircuit that xvar
    places, looked up in levels_text.
    """
    path = name.split(".")
    body = [line.split() for line in statements(deck_text)]
    outside, prefix = {}, ""
    for depth, part in enumerate(path):
        found = next((fields for fields in body if fields[0] == part), None)
        if found is None:
            where = f"subcircuit of {prefix[:-1]}" if prefix else "deck"
            raise spicerun.SimulationError(f"no instance {part} in the {where}")
        nodes, model = instance(found)
        nets = [outside.get(node, f"{prefix}{node}" if prefix else node) for node in nodes]
        if depth == len(path) - 1:
            return nets
        ports, body = subcircuit(levels_text, model)
        if len(ports) != len(nets):
            raise spicerun.SimulationError(f"{part} has {len(nets)} nets for the {len(ports)} ports of {model}")
        outside = dict(zip(ports, nets))
        prefix = f"{prefix}{part}."
    raise spicerun.SimulationError(f"empty instance name {name!r}")


def placed(deck_text, ports, cell_devices, name, levels_text=""):
    """The devices of one instance of a cell with their nodes as ngspice names them."""
    nets = instance_nets(deck_text, name, levels_text)
    if len(nets) != len(ports):
        raise spicerun.SimulationError(f"{name} has {len(nets)} nets for {len(ports)} ports")
    outside = dict(zip(ports, nets))
    return [Device(f"{name}.{device.name}", device.kind,
                   {key: outside.get(node, f"{name}.{node}") for key, node in device.nodes.items()})
            for device in cell_devices]


def tank_devices(deck_text, netlist_text, cells):
    """Every device to judge, from cells: (instance name, cell, inputs only) triples.

    The devices come from the subcircuits of the netlist that the run
    includes, so a device added to a cell is judged without a change here.
    The levels above the cells (spicerun.LEVELS) resolve dotted names.
    """
    levels_text = "\n".join(path.read_text() for path in spicerun.LEVELS)
    found = []
    for name, cell, inputs_only in cells:
        ports, cell_devices = devices(netlist_text, cell, inputs_only)
        found += placed(deck_text, ports, cell_devices, name, levels_text)
    return found


# ---------------------------------------------------------------- waveforms

def read_raw(path):
    """Vectors of an ASCII raw file by name (v(node) read as node), each a list."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise spicerun.SimulationError(f"{path}: not an ASCII raw file") from None
    names = []
    for line in lines[start:start + count]:
        name = line.split()[1].lower()
        names.append(name[2:-1] if name.startswith("v(") and name.endswith(")") else name)
    numbers = " ".join(lines[values:]).split()
    if len(numbers) != points * (count + 1):
        raise spicerun.SimulationError(f"{path}: {len(numbers)} numbers for {points} points of {count}")
    try:
        table = [float(number) for index, number in enumerate(numbers) if index % (count + 1)]
    except ValueError:
        raise spicerun.SimulationError(f"{path}: a value is not numeric") from None
    return {name: table[column::count] for column, name in enumerate(names)}


def whole_cycles(time, positive, negative):
    """First and last rising crossing of positive minus negative."""
    edges = []
    for index in range(1, len(time)):
        low = positive[index - 1] - negative[index - 1]
        high = positive[index] - negative[index]
        if low < 0 <= high:
            edges.append(index)
    if len(edges) < 2:
        raise spicerun.SimulationError(f"{len(edges)} rising crossings, no whole cycle")
    return edges[0], edges[-1], len(edges) - 1


def worst(waves, devices, tank=("outp", "outn"), cycles=4):
    """Largest terminal-pair voltage and largest forward junction bias over whole cycles.

    Each is (volts, device name, terminal pair). The forward bias of an NMOS
    is its body above source or drain, of a PMOS its source or drain above
    its well. Ground reads 0 V, and every other node must be in waves.
    """
    missing = sorted({node for device in devices for node in device.nodes.values()
                      if node != "0" and node not in waves} | {node for node in tank if node not in waves})
    if missing:
        raise spicerun.SimulationError("nodes not saved: " + ", ".join(missing))
    if "time" not in waves:
        raise spicerun.SimulationError("no time vector")
    first, last, counted = whole_cycles(waves["time"], waves[tank[0]], waves[tank[1]])
    if counted < cycles:
        raise spicerun.SimulationError(f"{counted} whole cycles, {cycles} needed")
    zero = [0.0] * len(waves["time"])

    def span(node):
        return (zero if node == "0" else waves[node])[first:last + 1]

    voltage, forward = None, None
    for device in devices:
        wave = {key: span(node) for key, node in device.nodes.items()}
        for one, other in PAIRS:
            value = max(abs(a - b) for a, b in zip(wave[one], wave[other]))
            if voltage is None or value > voltage[0]:
                voltage = (value, device.name, f"{one}{other}")
        for junction in ("s", "d"):
            if device.kind == "n":
                value = max(b - a for a, b in zip(wave[junction], wave["b"]))
            else:
                value = max(a - b for a, b in zip(wave[junction], wave["b"]))
            if forward is None or value > forward[0]:
                forward = (value, device.name, f"{junction}b")
    if voltage is None:
        raise spicerun.SimulationError("no device judged")
    return voltage, forward
