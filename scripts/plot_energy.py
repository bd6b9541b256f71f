#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_energy.py : read energy by column mode and block
# ----------------------------------------------------------------------------
"""Draws the read energy of the energy run as a PNG for the datasheet: one
column's read cycle by mode, and the read cycle by block.

Usage: plot_energy.py RUN OUTPUT.png

RUN is the run folder of the energy bench, or a log of it, in which
scripts/energy.py printed its figures as name = number lines in pJ. In a
folder both run.log and post.log are read, as signoff puts the post
script's output in the latter.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FIGURE_LINE = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*")

# (label, low case, high case) of each mode's bars
MODES = [
    ("precharge\nevery read", "col_precharge_same_pj",  "col_precharge_change_pj"),
    ("predict\nconstant 0",   "col_constant0_hit_pj",   "col_constant0_miss_pj"),
    ("predict\nconstant 1",   "col_constant1_hit_pj",   "col_constant1_miss_pj"),
    ("predict\nprevious",     "col_previous_hit_pj",    "col_previous_miss_pj"),
]

# (label, figures summed), each block from both supplies
BLOCKS = [
    ("timing",           ["timing_pj"]),
    ("clock",            ["clock_pj"]),
    ("row decoder\nand registers", ["rowdec_pj", "rowdec_vwwl_pj"]),
    ("controller",       ["controller_pj"]),
    ("monitor",          ["monitor_pj", "monitor_vwwl_pj"]),
    ("columns",          ["columns_pj"]),
]
TOTAL = "read_pj"

# read_pj is printed to 0.1 fJ and the blocks to 0.01 fJ
SUM_TOLERANCE = 0.002


class PlotError(Exception):
    pass


def logs(path):
    path = Path(path)
    if path.is_file():
        return [path]
    found = [path / name for name in ("run.log", "post.log") if (path / name).is_file()]
    if not found:
        raise PlotError(f"{path} is missing or holds no run.log or post.log")
    return found


def read_figures(path, names):
    """Values of the named figures; each must be printed once and be a number."""
    found = {}
    for log in logs(path):
        for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
            match = FIGURE_LINE.fullmatch(line)
            if not match or match[1] not in names:
                continue
            try:
                value = float(match[2])
            except ValueError:
                raise PlotError(f"{log} line {number}: {match[1]} is not a number: {match[2]!r}") from None
            if match[1] in found:
                raise PlotError(f"{log} line {number}: {match[1]} is printed twice")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    return found


def energy_figures(path):
    names = [name for _, low, high in MODES for name in (low, high)]
    names += [name for _, parts in BLOCKS for name in parts] + [TOTAL]
    figures = read_figures(path, names)
    blocks = [sum(figures[name] for name in parts) for _, parts in BLOCKS]
    if abs(sum(blocks) - figures[TOTAL]) > SUM_TOLERANCE:
        raise PlotError(f"blocks add up to {sum(blocks):.4f} pJ, but {TOTAL} is {figures[TOTAL]:.4f}")
    modes = [(figures[low], figures[high]) for _, low, high in MODES]
    return modes, blocks


def plot(modes, blocks, output):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100,
                                         gridspec_kw={"width_ratios": [1, 1.3]})

    # column read cycle by mode
    width = 0.38
    positions = range(len(MODES))
    left.bar([x - width / 2 for x in positions], [low for low, _ in modes], width,
             label="hit, or DOUT held", color="#4c78a8")
    left.bar([x + width / 2 for x in positions], [high for _, high in modes], width,
             label="miss, or DOUT changed", color="#e45756")
    left.set_xticks(list(positions), [label for label, _, _ in MODES], fontsize=7)
    left.set_ylabel("pJ per column read cycle", fontsize=8)
    left.set_title("one column by mode", fontsize=9)
    left.legend(fontsize=7, frameon=False)

    # read cycle by block
    right.bar(range(len(BLOCKS)), blocks, 0.6, color="#72b7b2")
    right.set_xticks(range(len(BLOCKS)), [label for label, _ in BLOCKS], fontsize=7)
    right.set_ylabel("pJ per read cycle", fontsize=8)
    right.set_title(f"macro by block, {sum(blocks):.2f} pJ in all", fontsize=9)
    for index, value in enumerate(blocks):
        right.text(index, value, f"{value:.3f}", ha="center", va="bottom", fontsize=7)

    for axes in (left, right):
        axes.tick_params(axis="y", labelsize=7)
        axes.spines[["top", "right"]].set_visible(False)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv):
    if len(argv) != 2:
        print("usage: plot_energy.py RUN OUTPUT.png", file=sys.stderr)
        return 2
    try:
        modes, blocks = energy_figures(argv[0])
    except (PlotError, OSError) as error:
        print(f"plot_energy.py: {error}", file=sys.stderr)
        return 1
    plot(modes, blocks, argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
