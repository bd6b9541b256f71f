#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_access.py : read access against the stored level
# ----------------------------------------------------------------------------
"""Draws read access against the level of the stored-high node as a PNG for
the datasheet, from the access row of a signoff run's values table.

Usage: plot_access.py RUN OUTPUT.png

RUN is a run folder whose spec/values.csv holds the access row at several
values of vret, as left by ``signoff sim signoff/telltale.toml access
--corner ss --at temp=0 --at vret=...``, or that table itself.
"""

import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HEADER = ["row", "where", "value", "unit", "netlist"]
ROW    = "access"
LEVEL  = re.compile(r"(?:^|\s)vret=([0-9.]+)(?:\s|$)")
LIMIT_NS = 3.5


class PlotError(Exception):
    pass


def read_points(path):
    """[(vret, t_acc_ns)] of the access row, in order of vret."""
    path = Path(path)
    if path.is_dir():
        path = path / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise PlotError(f"{path}: header must be {','.join(HEADER)}")

    points = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(HEADER):
            raise PlotError(f"{path} line {number}: {len(fields)} fields, expected {len(HEADER)}")
        row, where, value, unit, _ = fields
        if row != ROW:
            continue
        level = LEVEL.search(where)
        if not level:
            raise PlotError(f"{path} line {number}: no vret in {where!r}")
        try:
            access = float(value)
        except ValueError:
            raise PlotError(f"{path} line {number}: access is not a number: {value!r}") from None
        if unit != "ns" or not math.isfinite(access) or access <= 0:
            raise PlotError(f"{path} line {number}: access is {value} {unit}")
        vret = float(level.group(1))
        points[vret] = max(access, points.get(vret, 0.0))
    if len(points) < 2:
        raise PlotError(f"{path}: the access row is given at fewer than two levels")
    return sorted(points.items())


def plot(points, output):
    figure, axes = plt.subplots(figsize=(4.2, 3.0), dpi=100)
    levels = [vret for vret, _ in points]
    times = [access for _, access in points]
    axes.plot(levels, times, marker="o", color="#4c78a8")
    axes.axhline(LIMIT_NS, color="#e45756", linestyle="--", linewidth=1)
    axes.text(levels[0], LIMIT_NS, " limit", va="bottom", fontsize=7, color="#e45756")
    for vret, access in points:
        axes.text(vret, access, f" {access:.2f}", va="bottom", fontsize=7)
    axes.set_xlabel("stored-high level, V", fontsize=8)
    axes.set_ylabel("read access, ns", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.set_ylim(0, 1.15 * max(times + [LIMIT_NS]))
    axes.spines[["top", "right"]].set_visible(False)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        raise PlotError("usage: plot_access.py RUN OUTPUT.png")
    plot(read_points(argv[1]), argv[2])


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (PlotError, OSError) as error:
        print(f"plot_access.py: {error}", file=sys.stderr)
        sys.exit(1)
