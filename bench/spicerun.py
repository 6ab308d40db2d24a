# ============================================================================
# spicerun.py        ngspice runs for the command benches
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Levels above the listed cells, which every deck includes after the cells
# because signoff substitutes only the cells themselves.
LEVELS = [ROOT / "spice/varactor_rc.spice"]

SPICEINIT = """set num_threads=1
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

NUMBER = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?[a-zA-Z]*)(?:\s|$)")


# An operating point may fall back from Newton to gmin stepping, source
# stepping and last to ngspice's transient operating point, and still
# converge. A failed method is excused when a later method of the same log
# reports success; the run prints how many were, and an operating point that
# no method reaches still stops it.
OP_STEP_FAILED = re.compile(r"^Warning: (?:Dynamic gmin|True gmin|gmin|source) stepping failed$", re.IGNORECASE)
OP_RECOVERED = re.compile(r"^Note: (?:.*stepping completed|Transient op finished successfully)$", re.IGNORECASE)


def recovered_op_steps(lines):
    """Indices of the failed stepping methods that a later method of the log recovered."""
    excused, pending = [], []
    for index, line in enumerate(lines):
        if OP_STEP_FAILED.match(line.strip()):
            pending.append(index)
        elif OP_RECOVERED.match(line.strip()):
            excused += pending
            pending = []
    return excused


class SimulationError(RuntimeError):
    pass


# ---------------------------------------------------------------- corner

def corner():
    """Corner name, supply, temperature and parameters as signoff sets them."""
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(key)]
    if missing:
        raise SimulationError("not started by signoff: " + ", ".join(missing) + " unset")
    return {
        "name": os.environ.get("SIGNOFF_CORNER", ""),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "coil_q": float(os.environ.get("SIGNOFF_COIL_Q", "11")),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
    }


def run_folder(name):
    """A folder of its own for one ngspice run, under the bench's run folder."""
    folder = corner()["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


# ---------------------------------------------------------------- runs

def deck(title, body, stdcells=False, extra=()):
    """A whole deck: title, the corner's header and cells, then the body."""
    where = corner()
    lines = [f"* {title}", f".include {where['header']}", f".include {where['netlist']}"]
    lines += [f".include {path}" for path in LEVELS]
    if stdcells:
        lines.append(f".include {STDCELLS}")
    lines += [f".include {path}" for path in extra]
    return "\n".join(lines) + "\n" + body.rstrip() + "\n.end\n"


# ---------------------------------------------------------------- run slots
# A bench that runs ngspice from several threads installs Slots over run,
# so it never holds more than count cores. Runs named in urgent take a free
# slot ahead of the others.

class Slots:
    def __init__(self, count, run, urgent=()):
        self.free = count
        self.waiting = 0
        self.urgent = set(urgent)
        self.change = threading.Condition()
        self.inner = run

    def run(self, name, *arguments, **options):
        urgent = name in self.urgent
        with self.change:
            self.waiting += urgent
            self.change.wait_for(lambda: self.free > 0 and (urgent or self.waiting == 0))
            self.waiting -= urgent
            self.free -= 1
        try:
            return self.inner(name, *arguments, **options)
        finally:
            with self.change:
                self.free += 1
                self.change.notify_all()


# ---------------------------------------------------------------- plain decks
# A bench deck in bench/ is a plain ngspice file. It includes header.spice and
# cells.spice from the folder it runs in, and gives every parameter that a
# script may set a default on a .param line of its own.

PARAM = re.compile(r"^\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$", re.IGNORECASE | re.MULTILINE)


def set_params(text, values):
    """The deck with the default of each named parameter replaced."""
    defaults = {match.group(1).lower() for match in PARAM.finditer(text)}
    unknown = sorted(name for name in values if name.lower() not in defaults)
    if unknown:
        raise SimulationError("no .param default in the deck for " + ", ".join(unknown))

    def replace(match):
        name = match.group(1)
        for key, value in values.items():
            if key.lower() == name.lower():
                return f".param {name}={value}"
        return match.group(0)

    return PARAM.sub(replace, text)


def plain(deck_name, name, values=None, stdcells=False, extra=(), tolerated=()):
    """Run bench/DECK.spice with parameters set, in a run folder of its own.

    The run folder gets header.spice (the corner), cells.spice (the cells
    of the bench, the standard cells where asked, and any extra files) and a
    copy of each bench/*.inc that the deck includes.
    """
    where = corner()
    folder = run_folder(name)
    (folder / "header.spice").write_text(f"* corner {where['name']}\n.include {where['header']}\n")
    cells = [f".include {where['netlist']}"] + [f".include {path}" for path in LEVELS]
    if stdcells:
        cells.append(f".include {STDCELLS}")
    cells += [f".include {path}" for path in extra]
    (folder / "cells.spice").write_text("* cells\n" + "\n".join(cells) + "\n")
    text = (ROOT / "bench" / f"{deck_name}.spice").read_text()
    for include in re.findall(r"^\.include\s+(\S+\.inc)\s*$", text, re.MULTILINE):
        shutil.copyfile(ROOT / "bench" / include, folder / include)
    return run(name, set_params(text, values or {}), tolerated=tolerated)


# ---------------------------------------------------------------- priority
# signoff runs eight benches at once on shared cores, and the loop bench's
# settling chain sets the end of the whole run. Runs named in priority_runs
# keep the normal priority, and every other run gives way to them.

BACKGROUND_NICE = 10
priority_runs = set()


def command(name, deck_file):
    """ngspice's command line for one run, lowered in priority unless the run is named in priority_runs."""
    line = ["ngspice", "-b", deck_file]
    return line if name in priority_runs else ["nice", "-n", str(BACKGROUND_NICE)] + line


def run(name, text, tolerated=()):
    """Run one deck in batch mode and return its printed figures and log.

    Any ngspice error or failed measure raises SimulationError, except lines
    that match one of the tolerated patterns, which the caller counts and
    reports itself. A run ends with its analysis; signoff's bench time limit
    stands over it.
    """
    folder = run_folder(name)
    path = folder / f"{name}.spice"
    path.write_text(text)
    log = folder / f"{name}.log"
    # The run's own CPU time comes from wait4 on its process, because the
    # children's total also counts runs that end meanwhile in other threads.
    process = subprocess.Popen(command(name, path.name), cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    output = process.stdout.read().decode(errors="replace")
    process.stdout.close()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log.write_text(output)
    seconds = usage.ru_utime
    lines = output.splitlines()
    recovered = set(recovered_op_steps(lines))
    problems = [line for index, line in enumerate(lines)
                if re.search(r"\berror\b|failed|not available|no such vector|singular|timestep too small",
                             line, re.IGNORECASE)
                and index not in recovered
                and not any(re.search(pattern, line) for pattern in tolerated)]
    if process.returncode != 0 or problems:
        raise SimulationError(f"{name}: ngspice failed ({process.returncode}): "
                              + "; ".join(problems[:3]) + f"; see {log}")
    if recovered:
        print(f"# {name}: {len(recovered)} failed stepping methods before the operating point converged")
        sys.stdout.flush()
    return figures(output), folder, seconds


def figures(text):
    """Every 'name = number' line printed by the deck, last value of each name kept."""
    found = {}
    for line in text.splitlines():
        match = NUMBER.match(line)
        if match:
            found[match.group(1).lower()] = spice_number(match.group(2))
    return found


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkgt])?[a-zA-Z]*", text.strip(), re.IGNORECASE)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value = float(match.group(1))
    return value * SCALE[match.group(2).lower()] if match.group(2) else value


def emit(name, value, digits=6):
    """Print one figure as signoff reads it."""
    print(f"{name} = {value:.{digits}g}")
    sys.stdout.flush()
