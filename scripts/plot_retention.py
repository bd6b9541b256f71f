#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_retention.py : worst-cell retention and monitor trip by corner
# ----------------------------------------------------------------------------
"""Draws the worst-cell retention and the monitor's trip time at each corner
as a PNG for the datasheet.

Usage: plot_retention.py RUN [RUN ...] OUTPUT.png

Each RUN is a folder that signoff run or signoff sim left, holding
spec/values.csv, or that file itself. The retention row gives the worst
cell in microseconds and the monitor_trip row the trip time over it, both
at the same point, so that a run such as

    signoff sim signoff/telltale.toml retention --corner tt,ss,ff,sf,fs --at temp=85 --samples 2

gives every corner. Each corner's bars show its lowest sample. A point
that has only one of the two rows is left out and named on stderr.
"""

import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HEADER    = ["row", "where", "value", "unit", "netlist"]
RETENTION = "retention"
TRIP      = "monitor_trip"
SAMPLE    = re.compile(r"\s+sample\s+\d+$")


class PlotError(Exception):
    pass


def values_file(path):
    path = Path(path)
    if path.is_dir():
        path = path / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return path


def read_values(paths):
    """{(row, where): value} of the retention and monitor_trip rows."""
    found = {}
    for path in map(values_file, paths):
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
        if not lines or lines[0] != HEADER:
            raise PlotError(f"{path}: header must be {','.join(HEADER)}")
        for number, fields in enumerate(lines[1:], 2):
            if len(fields) != len(HEADER):
                raise PlotError(f"{path} line {number}: {len(fields)} fields, expected {len(HEADER)}")
            row, where, value, unit, _ = fields
            if row not in (RETENTION, TRIP):
                continue
            try:
                number_value = float(value)
            except ValueError:
                raise PlotError(f"{path} line {number}: {row} is not a number: {value!r}") from None
            if not math.isfinite(number_value) or number_value <= 0:
                raise PlotError(f"{path} line {number}: {row} is {value}")
            if row == RETENTION and unit != "us":
                raise PlotError(f"{path} line {number}: retention is in {unit!r}, not us")
            if found.get((row, where), number_value) != number_value:
                raise PlotError(f"{path} line {number}: {row} at {where} is given twice, differently")
            found[(row, where)] = number_value
    return found


def corner_figures(values):
    """[(corner, worst retention, lowest trip time)] in us, corners in order of appearance."""
    points = list(dict.fromkeys(where for _, where in values))
    complete = [where for where in points if (RETENTION, where) in values and (TRIP, where) in values]
    left_out = [where for where in points if where not in complete]
    if left_out:
        print(f"plot_retention.py: left out, as retention or trip is missing: {'; '.join(left_out)}", file=sys.stderr)
    if not complete:
        raise PlotError("no point has both the retention and the monitor_trip row")

    corners = {}
    for where in complete:
        retention = values[(RETENTION, where)]
        trip = values[(TRIP, where)] * retention
        worst, lowest = corners.get(SAMPLE.sub("", where), (math.inf, math.inf))
        corners[SAMPLE.sub("", where)] = (min(worst, retention), min(lowest, trip))
    return [(corner, worst, trip) for corner, (worst, trip) in corners.items()]


def plot(figures, output):
    figure, axes = plt.subplots(figsize=(max(4, 1.2 * len(figures) + 2), 3.2), dpi=100)
    width = 0.38
    positions = range(len(figures))
    retention = [worst for _, worst, _ in figures]
    trip = [value for _, _, value in figures]
    axes.bar([x - width / 2 for x in positions], retention, width, label="worst-cell retention", color="#4c78a8")
    axes.bar([x + width / 2 for x in positions], trip, width, label="monitor trip", color="#f58518")
    for x, (worst, value) in enumerate(zip(retention, trip)):
        axes.text(x - width / 2, worst, f"{worst:.4g}", ha="center", va="bottom", fontsize=7)
        axes.text(x + width / 2, value, f"{value:.4g}", ha="center", va="bottom", fontsize=7)

    axes.set_xticks(list(positions), [corner.replace(" ", "\n") for corner, _, _ in figures], fontsize=7)
    axes.set_ylabel("time after write, us", fontsize=8)
    axes.tick_params(axis="y", labelsize=7)
    axes.set_ylim(0, 1.25 * max(retention + trip))
    axes.legend(fontsize=7, frameon=False, ncol=2, loc="upper center")
    axes.spines[["top", "right"]].set_visible(False)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv):
    if len(argv) < 2:
        print("usage: plot_retention.py RUN [RUN ...] OUTPUT.png", file=sys.stderr)
        return 2
    try:
        figures = corner_figures(read_values(argv[:-1]))
    except (PlotError, OSError, csv.Error) as error:
        print(f"plot_retention.py: {error}", file=sys.stderr)
        return 1
    plot(figures, argv[-1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
