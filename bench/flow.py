#!/usr/bin/env python3
# ============================================================================
# flow.py        routed pll_ctrl: slack at two corners, violations
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN_SCRIPT = ROOT / "flow" / "run.sh"
SDC = ROOT / "flow" / "constraint.sdc"
CELL_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"

# ---------------------------------------------------------------- settings

CORNERS = {
    "slow": CELL_LIB / "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": CELL_LIB / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
DERATE_EARLY = 0.95
DERATE_LATE  = 1.05
DESIGN       = "pll_ctrl"
PLATFORM     = "sky130hd"
VARIANT      = "base"

# Cells that carry no logic and are left out of the cell count and area
PHYSICAL_ONLY = ("CORE_SPACER", "CORE_WELLTAP", "ENDCAP", "ENDCAP_PRE", "ENDCAP_POST")


class FlowError(RuntimeError):
    pass


# ---------------------------------------------------------------- sessions

TIMING_TCL = """\
read_liberty {library}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set_timing_derate -early {early}
set_timing_derate -late {late}

puts "== section annotation"
report_parasitic_annotation -report_unannotated
foreach inst [[ord::get_db_block] getInsts] {{
    foreach pin [$inst getITerms] {{
        if {{![$pin isOutputSignal]}} continue
        set net [$pin getNet]
        if {{$net eq "NULL" || ([llength [$net getITerms]] == 1 && [llength [$net getBTerms]] == 0)}} {{
            puts "no load on [$inst getName]/[[$pin getMTerm] getName]"
        }}
    }}
}}

puts "== section constraints"
check_setup -verbose

puts "== section setup"
report_worst_slack -max -digits 4
report_checks -path_delay max -sort_by_slack -group_path_count 1 -digits 4

puts "== section hold"
report_worst_slack -min -digits 4
report_checks -path_delay min -sort_by_slack -group_path_count 1 -digits 4
"""

LAYOUT_TCL = """\
puts "== section antennas"
check_antennas

puts "== section layout"
set block [ord::get_db_block]
set unrouted 0
set cells 0
set area 0.0
set micron [$block getDbUnitsPerMicron]
foreach net [$block getNets] {{
    if {{[$net isSpecial] || [$net getSigType] in {{POWER GROUND}}}} continue
    set pins [expr {{[llength [$net getITerms]] + [llength [$net getBTerms]]}}]
    if {{$pins > 1 && [$net getWire] eq "NULL"}} {{ incr unrouted }}
}}
foreach inst [$block getInsts] {{
    set master [$inst getMaster]
    if {{[$master getType] in {{{physical}}}}} continue
    incr cells
    set area [expr {{$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}}]
}}
set core [$block getCoreArea]
puts "unrouted nets = $unrouted"
puts "logic cells = $cells"
puts "cell area = $area"
puts "core width = [expr {{double([$core dx]) / $micron}}]"
puts "core height = [expr {{double([$core dy]) / $micron}}]"
"""


def timing_script(corner, results):
    return TIMING_TCL.format(library=CORNERS[corner], odb=results / "6_final.odb", sdc=SDC,
                             spef=results / "6_final.spef", early=DERATE_EARLY, late=DERATE_LATE)


def layout_script():
    return LAYOUT_TCL.format(physical=" ".join(PHYSICAL_ONLY))


# ---------------------------------------------------------------- parsing

SECTION = re.compile(r"^== section (\w+)\s*$", re.MULTILINE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def sections(text):
    """The session's output split at its '== section NAME' lines."""
    marks = list(SECTION.finditer(text))
    found = {}
    for index, mark in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        found[mark.group(1)] = text[mark.end():end]
    return found


def section(parts, name, source):
    if name not in parts:
        raise FlowError(f"{source}: section '{name}' is missing")
    return parts[name]


def one_number(text, pattern, what):
    """The single number that a line of the pattern gives; absent, repeated or garbled raises."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise FlowError(f"{what}: unreadable number {found[0]!r}") from None


def worst_slack(text, side, source):
    """Worst slack of report_worst_slack, and the endpoints of the first path of report_checks."""
    slack = one_number(text, rf"^worst slack {side} (\S+)\s*$", f"{source}: worst {side} slack")
    start = re.search(r"^Startpoint: (\S+)", text, re.MULTILINE)
    end = re.search(r"^Endpoint: (\S+)", text, re.MULTILINE)
    path = re.search(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)", text, re.MULTILINE)
    if not (start and end and path):
        raise FlowError(f"{source}: the worst {side} path cannot be read")
    if abs(float(path.group(1)) - slack) > 1e-3:
        raise FlowError(f"{source}: worst {side} path slack {path.group(1)} differs from worst slack {slack}")
    return slack, start.group(1), end.group(1)


def annotation(text, source):
    """Every driver with a load must have its parasitics, or the slack is not the routed one.

    Unused adder outputs, the tree's dummy loads and a tie cell's spare
    output drive nothing, and the SPEF leaves them out, so the drivers that
    the session lists as loadless are excused.
    """
    count = one_number(text, rf"^Found ({NUMBER}) unannotated drivers\.", f"{source}: parasitic annotation")
    listing = re.search(r"^Found \S+ unannotated drivers\.\n((?:[ \t]+\S+\n)*)", text, re.MULTILINE)
    pins = {line.strip().replace("\\", "") for line in listing.group(1).splitlines()}
    if len(pins) != count:
        raise FlowError(f"{source}: {int(count)} unannotated drivers counted and {len(pins)} listed")
    loadless = {name.replace("\\", "") for name in re.findall(r"^no load on (\S+)\s*$", text, re.MULTILINE)}
    missing = sorted(pins - loadless)
    if missing:
        raise FlowError(f"{source}: {len(missing)} loaded drivers have no parasitics from the SPEF, "
                        f"such as {missing[0]}")
    one_number(text, rf"^Found ({NUMBER}) partially unannotated drivers\.", f"{source}: partial annotation")


CONSTRAINT_WARNING = re.compile(r"^Warning: There (?:are|is) \d+ .*$", re.MULTILINE)


def constraints(text, source):
    """check_setup must find no unclocked register, unconstrained endpoint or loop."""
    warnings = CONSTRAINT_WARNING.findall(text)
    if warnings:
        raise FlowError(f"{source}: check_setup: " + "; ".join(line.strip() for line in warnings))


def timing(text, source):
    parts = sections(text)
    annotation(section(parts, "annotation", source), source)
    constraints(section(parts, "constraints", source), source)
    return {
        "setup": worst_slack(section(parts, "setup", source), "max", source),
        "hold": worst_slack(section(parts, "hold", source), "min", source),
    }


def antennas(text, source):
    nets = one_number(text, rf"^\[INFO ANT-0002\] Found ({NUMBER}) net violations\.", f"{source}: antenna nets")
    one_number(text, rf"^\[INFO ANT-0001\] Found ({NUMBER}) pin violations\.", f"{source}: antenna pins")
    return int(nets)


def layout(text, source):
    parts = sections(text)
    body = section(parts, "layout", source)
    read = {name: one_number(body, rf"^{name} = ({NUMBER})\s*$", f"{source}: {name}")
            for name in ("unrouted nets", "logic cells", "cell area", "core width", "core height")}
    read["antennas"] = antennas(section(parts, "antennas", source), source)
    return read


def route_violations(log, report, source):
    """Violations of the last detailed route: its log line and its DRC report must agree."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", log, re.MULTILINE)
    if not counts:
        raise FlowError(f"{source}: no 'Number of violations' line in the route log")
    try:
        logged = int(counts[-1])
    except ValueError:
        raise FlowError(f"{source}: unreadable violation count {counts[-1]!r}") from None
    listed = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if listed != logged:
        raise FlowError(f"{source}: the route log counts {logged} violations and its DRC report lists {listed}")
    return logged


# ---------------------------------------------------------------- runs

def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def run_flow(folder, cores):
    log = folder / "flow.log"
    environment = dict(os.environ, NUM_CORES=str(cores))
    start = time.monotonic()
    with open(log, "w") as stream:
        result = subprocess.run(["bash", str(RUN_SCRIPT), str(folder)], stdout=stream, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=environment)
    minutes = (time.monotonic() - start) / 60
    if result.returncode != 0:
        tail = "".join(read(log).splitlines(keepends=True)[-20:])
        raise FlowError(f"flow/run.sh exited with {result.returncode} (log {log}):\n{tail}")
    return minutes


def openroad(folder, name, script, cores):
    (folder / f"{name}.tcl").write_text(script)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", str(cores),
                                 str(folder / f"{name}.tcl")], stdout=stream, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, cwd=folder)
    text = read(log)
    if result.returncode != 0:
        raise FlowError(f"openroad {name} exited with {result.returncode} (log {log})")
    return text


def emit(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")
    sys.stdout.flush()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reuse", action="store_true", help="time the routed design already in the folder")
    options = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cores = int(os.environ.get("NUM_CORES") or 2)

    minutes = None if options.reuse else run_flow(folder, cores)
    results = folder / "results" / PLATFORM / DESIGN / VARIANT
    reports = folder / "reports" / PLATFORM / DESIGN / VARIANT
    logs = folder / "logs" / PLATFORM / DESIGN / VARIANT
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"{results / name} is missing")

    drc = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"), "detailed route")

    # The layout counts ride along with the slow session
    sessions = {}
    for corner in CORNERS:
        script = timing_script(corner, results) + (layout_script() if corner == "slow" else "")
        sessions[corner] = openroad(folder, f"sta_{corner}", script, cores)
    found = {corner: timing(text, f"sta_{corner}") for corner, text in sessions.items()}
    physical = layout(sessions["slow"], "sta_slow")

    for check in ("setup", "hold"):
        corner = min(found, key=lambda name: found[name][check][0])
        slack, start, end = found[corner][check]
        for name in CORNERS:
            emit(f"{check}_slack_{name}_ns", found[name][check][0], 4)
        print(f"# worst {check} path at the {corner} corner: {start} to {end}")
        emit(f"{check}_slack_ns", slack, 4)

    unrouted = int(physical["unrouted nets"])
    emit("drc_violations", drc)
    emit("unrouted_nets", unrouted)
    emit("antenna_violations", physical["antennas"])
    emit("violations", drc + unrouted + physical["antennas"])
    emit("cells", int(physical["logic cells"]))
    emit("area_um2", physical["cell area"], 6)
    print(f"# core {physical['core width']:.2f} by {physical['core height']:.2f} um, {cores} cores")
    if minutes is not None:
        emit("flow_minutes", minutes, 3)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow.py: {error}", file=sys.stderr)
        sys.exit(1)
