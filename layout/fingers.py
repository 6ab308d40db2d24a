#!/usr/bin/env python3
# ============================================================================
# fingers.py        extracted fingers merged into multiplied devices
# ============================================================================
# Magic extracts every finger as a device of its own, which keeps the kit's
# body resistance network per finger but makes the tank's decks several
# times slower. Fingers of one model on the same four nets and of the same
# w and l become one device with m and mult set to their count, which the
# kit's models simulate as the same parallel fingers, and the junction
# areas and perimeters are shared out evenly. Every capacitor and every
# other line is kept as Magic wrote it.
#   fingers.py build/extracted/varactor.spice build/merged/varactor.spice

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"^sky130_fd_pr__[np]fet_", re.IGNORECASE)
SHARED = ("ad", "as", "pd", "ps")


def joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merge(text):
    out, groups, places = [], OrderedDict(), {}
    for line in joined(text):
        fields = line.split()
        if len(fields) > 5 and fields[0][:1] in "Xx" and MOS.match(fields[5]):
            values = dict(field.split("=", 1) for field in fields[6:])
            if set(values) - set(SHARED) - {"w", "l"} or "w" not in values or "l" not in values:
                raise SystemExit(f"fingers.py: unexpected parameters on {fields[0]}: {' '.join(fields[6:])}")
            key = (fields[5], *fields[1:5], values["w"], values["l"])
            if key not in groups:
                groups[key] = {name: 0.0 for name in SHARED} | {"count": 0, "name": fields[0]}
                places[key] = len(out)
                out.append(None)
            group = groups[key]
            group["count"] += 1
            for name in SHARED:
                group[name] += float(values.get(name, 0))
        else:
            out.append(line)
    for key, group in groups.items():
        model, drain, gate, source, body, width, length = key
        count = group["count"]
        shared = " ".join(f"{name}={group[name] / count:.6g}" for name in SHARED)
        out[places[key]] = (f"{group['name']} {drain} {gate} {source} {body} {model} "
                            f"w={width} l={length} {shared} m={count} mult={count}")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: fingers.py EXTRACTED.spice MERGED.spice")
    target = Path(sys.argv[2])
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merge(Path(sys.argv[1]).read_text()))
