#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# energy.py : read energy by block and column mode
# ----------------------------------------------------------------------------
"""Reads energy.dat, energy_cycles.txt and energy_modes.txt of the energy run
from $SIGNOFF_DIR (or a folder given), and ctrl_energy.dat and
energy_cycles.txt of the controller's own run from a second folder, and
prints the energy of a read cycle by block, of one column by mode, and the
estimate on the specification's trace, in pJ. With --controller it prints
the controller's figures alone."""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveforms import crossings, read_columns  # noqa: E402

CLOCK = "v(clk)"
PRECHARGE = "v(pch)"
BITS = 16

# (block, supply sources), each source on the node of its own name
COLUMNS = [f"vdd_col{column}" for column in range(BITS)]
SHARED = [
    ("timing",        "vdd_timing"),
    ("clock",         "vdd_clock"),
    ("rowdec",        "vdd_rowdec"),
    ("monitor",       "vdd_monitor"),
    ("rowdec_vwwl",   "vwwl_rowdec"),
    ("monitor_vwwl",  "vwwl_monitor"),
]
CORE_SUPPLY = "vdd_timing"

# The controller's supply, in the energy run when it holds the controller at
# transistor level and otherwise in the controller's own run, whose clock
# pins sit behind an ammeter on a copy of the clock buffer.
CONTROLLER = "vdd_ctrl"
CLOCK_SUPPLY = "vdd_clock"
CLOCK_PINS = "vclk_ctrl"

# kit buffers that stand in for the controller's output stage when its state
# logic runs in Icarus; printed, and left out of the read cycle
STAND_IN = "vdd_ctrl_out"

# blocks of a read cycle in the order printed, and figures printed beside them
BLOCKS = ["timing", "clock", "rowdec", "controller", "monitor", "rowdec_vwwl", "monitor_vwwl"]
EXTRAS = ["clock_pins", "ctrl_buffers"]

# a logged edge must lie this close to a CLK crossing at 50%
EDGE_MATCH = 0.25e-9

# fewest read cycles that give a figure
MIN_READ_CYCLES = 4

# specification's trace: the upper eight bits repeat with this probability
# and sit in predict-previous columns, the lower eight bits are random and sit
# in predict-constant columns, which miss in half of the reads
UPPER_COLUMNS  = 8
UPPER_CHANGE   = 1 - 0.95
LOWER_COLUMNS  = 8
LOWER_CHANGE   = 0.5
LOWER_MISS     = 0.5

EDGE_LINE = re.compile(r"edge (\d+) at (\d+\.\d+) (start|slot|idle)")
REQUEST_LINE = re.compile(r"edge (\d+) at (\d+\.\d+) (read|write) row (\d+) data ([0-9a-f]{4})")
DOUT_LINE = re.compile(r"dout edge (\d+) expect ([0-9a-f]{4}) got (\S+)")
MODES_HEADER = ["column", "mode0", "mode1", "pconst"]


class EnergyError(Exception):
    pass


@dataclass
class Edge:
    number: int
    time: float
    kind: str
    row: int = -1
    data: int = 0


# ----------------------------------------------------------------------------
# Input files
# ----------------------------------------------------------------------------

def vector_name(column):
    """i(vdd_col0), vdd_col0#branch and V(CLK) as i(vdd_col0), i(vdd_col0) and v(clk)."""
    column = column.strip().lower()
    if column.endswith("#branch"):
        return f"i({column[:-7]})"
    return column


def read_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and
    wr_singlescale, by vector name."""
    return read_columns(path, EnergyError, vector_name)


def read_cycles(path):
    """Edges of the driver's log, and the DOUT checks; every line must parse
    and the log must end with done."""
    edges, checks, done = [], {}, False
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if done:
            raise EnergyError(f"{path} line {number}: text after done")
        if match := EDGE_LINE.fullmatch(line):
            edges.append(Edge(int(match[1]), float(match[2]) * 1e-9, match[3]))
        elif match := REQUEST_LINE.fullmatch(line):
            if int(match[4]) > 15:
                raise EnergyError(f"{path} line {number}: row {match[4]} is outside the array")
            edges.append(Edge(int(match[1]), float(match[2]) * 1e-9, match[3], int(match[4]), int(match[5], 16)))
        elif match := DOUT_LINE.fullmatch(line):
            checks[int(match[1])] = (match[2], match[3])
        elif line == "done":
            done = True
        else:
            raise EnergyError(f"{path} line {number} is not a driver line: {line!r}")
    if not done:
        raise EnergyError(f"{path}: the driver never finished its requests")
    if [edge.number for edge in edges] != list(range(1, len(edges) + 1)):
        raise EnergyError(f"{path}: edges are not numbered 1, 2, 3 and on")

    reads = {edge.number: edge for edge in edges if edge.kind == "read"}
    for number, (expect, got) in checks.items():
        if number not in reads or int(expect, 16) != reads[number].data:
            raise EnergyError(f"{path}: DOUT check of edge {number} matches no logged read")
        if got.lower() != expect:
            raise EnergyError(f"{path}: the read at edge {number} gave DOUT {got}, not {expect}")
    return edges, set(checks)


def read_modes(path):
    """(mode1, mode0, pconst) of each column."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != MODES_HEADER:
        raise EnergyError(f"{path}: header must be {' '.join(MODES_HEADER)}")
    modes = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != 4 or not all(field.isdigit() for field in fields):
            raise EnergyError(f"{path} line {number}: expected four numbers")
        column, mode0, mode1, pconst = (int(field) for field in fields)
        if column >= BITS or column in modes or max(mode0, mode1, pconst) > 1:
            raise EnergyError(f"{path} line {number}: column or pin level is garbled")
        modes[column] = (mode1, mode0, pconst)
    if len(modes) != BITS:
        raise EnergyError(f"{path}: {len(modes)} columns, expected {BITS}")
    return modes


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def drawn_energy(waves, source):
    """Energy drawn from a source since the start of the run, at each time point."""
    for name in (f"v({source})", f"i({source})"):
        if name not in waves:
            raise EnergyError(f"waveform {name} is missing")
    power = -waves[f"v({source})"] * waves[f"i({source})"]
    steps = 0.5 * (power[1:] + power[:-1]) * np.diff(waves["time"])
    return np.concatenate([[0.0], np.cumsum(steps)])


def pin_energy(waves, ammeter, supply):
    """Energy that a supply spends on the charge flowing into pins through an
    ammeter, since the start of the run: the supply's voltage times the
    charge of the current's positive part. The charge that returns at the
    falling edge goes to ground and costs nothing."""
    for name in (f"i({ammeter})", f"v({supply})"):
        if name not in waves:
            raise EnergyError(f"waveform {name} is missing")
    current = np.clip(waves[f"i({ammeter})"], 0.0, None) * waves[f"v({supply})"]
    steps = 0.5 * (current[1:] + current[:-1]) * np.diff(waves["time"])
    return np.concatenate([[0.0], np.cumsum(steps)])


def core_supply(waves):
    if f"v({CORE_SUPPLY})" not in waves:
        raise EnergyError(f"waveform v({CORE_SUPPLY}) is missing")
    vdd = float(np.mean(waves[f"v({CORE_SUPPLY})"]))
    if not 0.5 < vdd < 2.0:
        raise EnergyError(f"supply of {vdd:.3f} V is not a core supply")
    return vdd


def window_ends(waves, edges, vdd):
    """End of the precharge pulse after each logged edge."""
    for name in (CLOCK, PRECHARGE):
        if name not in waves:
            raise EnergyError(f"waveform {name} is missing")
    time = waves["time"]
    rises = crossings(time, waves[CLOCK], vdd / 2, "rise")
    falls = crossings(time, waves[PRECHARGE], vdd / 2, "fall")
    if rises.size < 2:
        raise EnergyError("CLK has fewer than two rising edges")
    period = float(np.median(np.diff(rises)))
    ends = {}
    for edge in edges:
        nearest = rises[np.argmin(np.abs(rises - edge.time))]
        if abs(nearest - edge.time) > EDGE_MATCH:
            raise EnergyError(f"edge {edge.number} at {edge.time * 1e9:.3f} ns has no CLK edge")
        after = falls[(falls > nearest) & (falls < nearest + period)]
        if after.size:
            ends[edge.number] = float(after[0])
    return ends


def read_cycles_of(edges, checked):
    """Edges k that start a read cycle: the reads at k-1, k and k+1 are back to
    back, no slot edge follows at k+2, and the reads at k-1 and k were checked."""
    kind = {edge.number: edge.kind for edge in edges}
    chosen = []
    for edge in edges:
        k = edge.number
        if all(kind.get(n) == "read" for n in (k - 1, k, k + 1)) and kind.get(k + 2, "slot") != "slot" \
                and {k - 1, k} <= checked:
            chosen.append(k)
    return chosen


def classify(mode, pconst, data, previous):
    """Mode group and case of one column in one read."""
    mode1, mode0 = mode
    if mode1 == mode0:
        return "precharge", "same" if data == previous else "change"
    if mode0:
        return f"constant{pconst}", "hit" if data == pconst else "miss"
    return "previous", "hit" if data == previous else "miss"


def read_windows(waves, edges, checked):
    """Read cycles of the run and the end of the precharge pulse after each edge."""
    ends = window_ends(waves, edges, core_supply(waves))
    cycles = [k for k in read_cycles_of(edges, checked) if k in ends and k + 1 in ends]
    if len(cycles) < MIN_READ_CYCLES:
        raise EnergyError(f"{len(cycles)} read cycles between refresh slots, fewer than {MIN_READ_CYCLES}")
    return cycles, ends


def spent_between(time, energy, start, stop):
    return float(np.interp(stop, time, energy) - np.interp(start, time, energy))


def controller_energy(waves, edges, reference, cycles, ends):
    """Energy of the controller and of its clock pins in each read cycle of the
    energy run, from the controller's own run. That run must log the same
    edges at the same times, so that both integrate the same cycles."""
    last = max(cycles) + 2
    own = {edge.number: edge for edge in edges}
    for edge in reference:
        if edge.number > last:
            break
        mine = own.get(edge.number)
        if mine is None or (mine.kind, mine.row) != (edge.kind, edge.row):
            raise EnergyError(f"the controller's run differs from the energy run at edge {edge.number}")
        if abs(mine.time - edge.time) > EDGE_MATCH:
            raise EnergyError(f"edge {edge.number} of the controller's run is off the energy run's clock")
    time = waves["time"]
    if time[-1] < ends[max(cycles) + 1]:
        raise EnergyError("the controller's run ends before the last read cycle")
    supply = drawn_energy(waves, CONTROLLER)
    pins = pin_energy(waves, CLOCK_PINS, CLOCK_SUPPLY)
    return {k: (spent_between(time, supply, ends[k], ends[k + 1]), spent_between(time, pins, ends[k], ends[k + 1]))
            for k in cycles}


def measure(waves, edges, checked, modes, controller=None):
    """Mean energy of a read cycle of each block, and of one column in each case.
    The controller's energy and its clock pins' share of the clock buffer
    come from its own run, given by cycle, or else from the energy run's own
    controller supply."""
    cycles, ends = read_windows(waves, edges, checked)
    own_controller = f"i({CONTROLLER})" in waves
    if controller is None and not own_controller:
        raise EnergyError(f"waveform i({CONTROLLER}) is missing and no run of the controller is given")
    if controller is not None and own_controller:
        raise EnergyError("the energy run holds the controller, and a run of the controller is given too")
    if controller is not None and set(cycles) - set(controller):
        raise EnergyError("the controller's run lacks read cycles of the energy run")

    time = waves["time"]
    sources = COLUMNS + [source for _, source in SHARED] + ([CONTROLLER] if own_controller else [])
    energies = {source: drawn_energy(waves, source) for source in sources}
    if not own_controller:
        energies[STAND_IN] = drawn_energy(waves, STAND_IN)

    def spent(source, k):
        return spent_between(time, energies[source], ends[k], ends[k + 1])

    by_edge = {edge.number: edge for edge in edges}
    blocks = {name: [] for name, _ in SHARED}
    blocks["controller"] = []
    blocks["columns"] = []
    extras = {"clock_pins": [], "ctrl_buffers": []}
    cases = {}
    for k in cycles:
        data, previous = by_edge[k].data, by_edge[k - 1].data
        column_energy = [spent(source, k) for source in COLUMNS]
        blocks["columns"].append(sum(column_energy))
        for name, source in SHARED:
            blocks[name].append(spent(source, k))
        if own_controller:
            blocks["controller"].append(spent(CONTROLLER, k))
        else:
            blocks["controller"].append(controller[k][0])
            blocks["clock"][-1] += controller[k][1]
            extras["clock_pins"].append(controller[k][1])
            extras["ctrl_buffers"].append(spent(STAND_IN, k))
        for column, energy in enumerate(column_energy):
            mode1, mode0, pconst = modes[column]
            bit, last = data >> column & 1, previous >> column & 1
            group, case = classify((mode1, mode0), pconst, bit, last)
            cases.setdefault((group, case, bit != last), []).append(energy)
    blocks.update({name: values for name, values in extras.items() if values})
    return len(cycles), blocks, cases


def strata(samples, group, case):
    """Mean energy of a case with DOUT held and with DOUT changed."""
    means = []
    for changed in (False, True):
        values = samples.get((group, case, changed))
        if not values:
            state = "changed" if changed else "held"
            raise EnergyError(f"no {case} read with DOUT {state} in the {group} columns")
        means.append(float(np.mean(values)))
    return means


def estimate(blocks, samples):
    """No-swing column energy, one swing, one DOUT change, and the two read
    energies on the specification's trace. A predict-constant column changes
    DOUT in hits and misses alike, so the swing is taken from those columns,
    between reads of equal DOUT change."""
    groups = sorted({group for group, _, _ in samples})
    for group in groups:
        wanted = ("same", "change") if group == "precharge" else ("hit", "miss")
        missing = [case for case in wanted if not any(key[:2] == (group, case) for key in samples)]
        if missing:
            raise EnergyError(f"no {' or '.join(missing)} read in the {group} columns")
    constant = [group for group in groups if group.startswith("constant")]
    if not constant:
        raise EnergyError("no predict-constant column")

    hits = [strata(samples, group, "hit") for group in constant]
    misses = [strata(samples, group, "miss") for group in constant]
    no_swing = float(np.mean([held for held, _ in hits]))
    dout_change = float(np.mean([changed - held for held, changed in hits]))
    swing = float(np.mean([miss - hit for pair_hit, pair_miss in zip(hits, misses)
                           for hit, miss in zip(pair_hit, pair_miss)]))

    shared = sum(float(np.mean(blocks[name])) for name in BLOCKS)
    dout_changes = UPPER_COLUMNS * UPPER_CHANGE + LOWER_COLUMNS * LOWER_CHANGE
    tree_swings = UPPER_COLUMNS * UPPER_CHANGE + LOWER_COLUMNS * LOWER_MISS
    overhead = shared + BITS * no_swing + dout_changes * dout_change
    precharge = overhead + BITS * swing
    tree = overhead + tree_swings * swing
    figures = {"no_swing": no_swing, "dout_change": dout_change, "swing": swing, "overhead": overhead,
               "dout_changes": dout_changes, "tree_swings": tree_swings, "precharge": precharge, "tree": tree,
               "saving_pct": 100 * (precharge - tree) / precharge}
    if "precharge" in groups and "previous" in groups:
        figures.update(estimate_by_mode(samples, constant, shared))
    return figures


def estimate_by_mode(samples, constant, shared):
    """The two read energies on the trace from each mode's own column energies,
    with each case weighted by its rate on the trace."""
    def mean(group, case, changed):
        values = samples.get((group, case, changed))
        if not values:
            raise EnergyError(f"no {case} read in the {group} columns")
        return float(np.mean(values))

    same, change = mean("precharge", "same", False), mean("precharge", "change", True)
    hit, miss = mean("previous", "hit", False), mean("previous", "miss", True)

    precharge = (UPPER_COLUMNS * (same + UPPER_CHANGE * (change - same))
                 + LOWER_COLUMNS * (same + LOWER_CHANGE * (change - same)))
    previous = hit + UPPER_CHANGE * (miss - hit)
    random = []
    for group in constant:
        (hit_held, hit_changed), (miss_held, miss_changed) = strata(samples, group, "hit"), strata(samples, group, "miss")
        held = hit_held + LOWER_MISS * (miss_held - hit_held)
        changed = hit_changed + LOWER_MISS * (miss_changed - hit_changed)
        random.append(held + LOWER_CHANGE * (changed - held))
    tree = UPPER_COLUMNS * previous + LOWER_COLUMNS * float(np.mean(random))
    return {"precharge_by_mode": shared + precharge, "tree_by_mode": shared + tree,
            "saving_by_mode_pct": 100 * (precharge - tree) / (shared + precharge)}


def report(count, blocks, samples, figures):
    mean = {name: float(np.mean(values)) for name, values in blocks.items()}
    lines = [f"read_cycles = {count}", f"read_pj = {sum(mean[name] for name in ['columns'] + BLOCKS) * 1e12:.4f}"]
    lines += [f"{name}_pj = {mean[name] * 1e12:.5f}" for name in ["columns"] + BLOCKS]
    lines.append(f"vwwl_pj = {(mean['rowdec_vwwl'] + mean['monitor_vwwl']) * 1e12:.5f}")
    lines += [f"{name}_pj = {mean[name] * 1e12:.5f}" for name in EXTRAS if name in mean]

    pooled = {}
    for (group, case, _), values in samples.items():
        pooled.setdefault((group, case), []).extend(values)
        pooled.setdefault((group, "all"), []).extend(values)
    for group, case in sorted(pooled):
        lines.append(f"col_{group}_{case}_pj = {np.mean(pooled[(group, case)]) * 1e12:.5f}")
    if ("previous", "miss") in pooled:
        swing = np.mean(pooled[("previous", "miss")]) - np.mean(pooled[("previous", "hit")])
        lines.append(f"swing_previous_pj = {swing * 1e12:.5f}")

    lines += [f"col_noswing_pj = {figures['no_swing'] * 1e12:.5f}",
              f"dout_change_pj = {figures['dout_change'] * 1e12:.5f}",
              f"swing_pj = {figures['swing'] * 1e12:.5f}",
              f"overhead_pj = {figures['overhead'] * 1e12:.4f}",
              f"trace_dout_changes = {figures['dout_changes']:.2f}",
              f"tree_swings = {figures['tree_swings']:.2f}",
              f"trace_precharge_pj = {figures['precharge'] * 1e12:.4f}",
              f"trace_tree_pj = {figures['tree'] * 1e12:.4f}",
              f"saving_pct = {figures['saving_pct']:.2f}"]
    if "tree_by_mode" in figures:
        lines += [f"trace_precharge_by_mode_pj = {figures['precharge_by_mode'] * 1e12:.4f}",
                  f"trace_tree_by_mode_pj = {figures['tree_by_mode'] * 1e12:.4f}",
                  f"saving_by_mode_pct = {figures['saving_by_mode_pct']:.2f}"]
    return lines


def controller_run(folder, reference, cycles, ends):
    """Energy of the controller and of its clock pins by read cycle, from the
    controller's own run in a folder."""
    waves = read_waveforms(folder / "ctrl_energy.dat")
    edges, checked = read_cycles(folder / "energy_cycles.txt")
    if checked:
        raise EnergyError(f"{folder}: the controller's run checks DOUT, so it is not the controller's own run")
    return controller_energy(waves, edges, reference, cycles, ends)


def controller_report(waves, cycles, ends, controller):
    """The controller's figures alone, and its energy in the energy run when
    that run holds it at transistor level."""
    lines = [f"read_cycles = {len(cycles)}",
             f"controller_pj = {np.mean([controller[k][0] for k in cycles]) * 1e12:.5f}",
             f"clock_pins_pj = {np.mean([controller[k][1] for k in cycles]) * 1e12:.5f}"]
    if f"i({CONTROLLER})" in waves:
        energy = drawn_energy(waves, CONTROLLER)
        macro = [spent_between(waves["time"], energy, ends[k], ends[k + 1]) for k in cycles]
        lines.append(f"controller_macro_pj = {np.mean(macro) * 1e12:.5f}")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("energy_run", nargs="?", default=os.environ.get("SIGNOFF_DIR", ""))
    parser.add_argument("controller_run", nargs="?", default="")
    parser.add_argument("--controller", action="store_true", help="print the controller's figures alone")
    options = parser.parse_args(argv[1:])
    if not options.energy_run or not Path(options.energy_run).is_dir():
        raise EnergyError("no run folder given and SIGNOFF_DIR is not set")
    if options.controller_run and not Path(options.controller_run).is_dir():
        raise EnergyError(f"{options.controller_run} is not a folder")
    if options.controller and not options.controller_run:
        raise EnergyError("--controller needs the controller's run")

    folder = Path(options.energy_run)
    waves = read_waveforms(folder / "energy.dat")
    edges, checked = read_cycles(folder / "energy_cycles.txt")
    controller = None
    if options.controller_run:
        cycles, ends = read_windows(waves, edges, checked)
        controller = controller_run(Path(options.controller_run), edges, cycles, ends)
        if options.controller:
            for line in controller_report(waves, cycles, ends, controller):
                print(line)
            return
    modes = read_modes(folder / "energy_modes.txt")
    count, blocks, cases = measure(waves, edges, checked, modes, controller)
    for line in report(count, blocks, cases, estimate(blocks, cases)):
        print(line)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (EnergyError, OSError) as error:
        print(f"energy.py: {error}", file=sys.stderr)
        sys.exit(1)
