# ============================================================================
# table.py        figures of the crossing runs as one Markdown table
# ============================================================================

import re
import sys
from pathlib import Path

ROW = re.compile(r"^row (?P<name>\w+), (?P<status>[^:]+?)(?: \(stretch\))?: (?P<rest>.*)$")
FIGURE = re.compile(r"^(?P<value>[-+0-9.eE]+)(?: (?P<unit>\S+))? \((?P<limit>[^)]*)\) at (?P<where>\S+)"
                    r"(?P<point>(?: \w+=[-+0-9.eE]+)*)(?:; (?P<count>\d+) values from \S+ to \S+)?$")


class RecordError(RuntimeError):
    pass


def read_log(path, crossing):
    """{row: (cell text, limit)} from the row lines of one crossing's signoff sim log."""
    rows = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.startswith("row "):
            continue
        match = ROW.match(line)
        if not match:
            raise RecordError(f"{path}: unread row line: {line}")
        status, rest = match["status"], match["rest"]
        if status.startswith("not measured"):
            rows[match["name"]] = ("not measured", "")
            continue
        figure = FIGURE.match(rest)
        if not figure or figure["where"] != crossing:
            raise RecordError(f"{path}: unread figure: {line}")
        value = f"{float(figure['value']):.4g}" + (f" {figure['unit']}" if figure["unit"] else "")
        if figure["point"]:
            value += f" at{figure['point']}"
        if figure["count"]:
            value += f", worst of {figure['count']}"
        word = status.split()[0]
        if word not in ("met", "missed"):
            raise RecordError(f"{path}: unknown status {status!r}")
        rows[match["name"]] = (value if word == "met" else f"**{value}, missed**", figure["limit"])
    if not rows:
        raise RecordError(f"{path}: no row lines")
    return rows


def table(folder, crossings):
    logs = {crossing: read_log(folder / f"{crossing}.log", crossing) for crossing in crossings}
    names = list(dict.fromkeys(name for rows in logs.values() for name in rows))
    lines = ["| Row | Limit | " + " | ".join(crossings) + " |",
             "|---|---|" + "---|" * len(crossings)]
    for name in names:
        limit = next((rows[name][1] for rows in logs.values() if name in rows and rows[name][1]), "")
        cells = [logs[crossing].get(name, ("not run", ""))[0] for crossing in crossings]
        lines.append(f"| {name} | {limit} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: table.py FOLDER CROSSING...")
    try:
        print(table(Path(sys.argv[1]), sys.argv[2:]), end="")
    except (RecordError, OSError) as error:
        sys.exit(str(error))
