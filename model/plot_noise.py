#!/usr/bin/env python3
# ============================================================================
# plot_noise.py        phase noise plot from a pllmodel jitter table
# ============================================================================

import argparse
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

LOW_HZ  = 10e3
HIGH_HZ = 62.5e6


class TableError(Exception):
    pass


def read_table(path):
    try:
        with open(path) as file:
            lines = [line.split() for line in file if line.strip()]
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}")
    if not lines:
        raise TableError(f"{path}: empty")

    header = lines[0]
    if header[0] != "frequency_hz" or "total" not in header[1:] or len(set(header)) != len(header):
        raise TableError(f"{path}: header must start with frequency_hz and name a total column once")
    columns = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}:{number}: a field is not a number")
        # -inf is a source with no noise there, any other non-finite value is garbage
        if not math.isfinite(values[0]) or values[0] <= 0 or any(math.isnan(v) or v == math.inf for v in values):
            raise TableError(f"{path}:{number}: frequency must be positive and levels finite or -inf")
        for name, value in zip(header, values):
            columns[name].append(value)

    frequency = columns["frequency_hz"]
    if any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise TableError(f"{path}: frequencies must rise")
    if not frequency or frequency[0] > LOW_HZ or frequency[-1] < HIGH_HZ:
        raise TableError(f"{path}: rows must cover 10 kHz to 62.5 MHz")
    if not any(LOW_HZ <= f <= HIGH_HZ and math.isfinite(v) for f, v in zip(frequency, columns["total"])):
        raise TableError(f"{path}: the total has no level from 10 kHz to 62.5 MHz")
    return header, columns


def plot(header, columns, title, output):
    frequency = columns["frequency_hz"]
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    inside = [LOW_HZ <= f <= HIGH_HZ for f in frequency]
    top = max(v for v, keep in zip(columns["total"], inside) if keep and math.isfinite(v))

    for name in header[1:]:
        finite = [(f, v) for f, v in zip(frequency, columns[name]) if math.isfinite(v)]
        if not finite:
            continue
        x, y = zip(*finite)
        if name == "total":
            axes.semilogx(x, y, color="black", linewidth=2.2, label="total on chip")
        elif name.startswith("reference_"):
            axes.semilogx(x, y, linestyle="--", linewidth=1.2, label=f"{name} (not in total)")
        else:
            axes.semilogx(x, y, linewidth=1.2, label=name)

    axes.set_xlim(LOW_HZ, HIGH_HZ)
    axes.set_ylim(10 * math.floor(top / 10) - 80, 10 * math.ceil(top / 10) + 10)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="L(f) of every noise source from a pllmodel jitter table")
    parser.add_argument("table", help="table written by pllmodel jitter --table")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", required=True, help="where the figures came from")
    arguments = parser.parse_args()
    try:
        header, columns = read_table(arguments.table)
    except TableError as error:
        sys.exit(f"plot_noise: {error}")
    plot(header, columns, arguments.title, arguments.output)


if __name__ == "__main__":
    main()
