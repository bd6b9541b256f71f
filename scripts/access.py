#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# access.py : read access, read errors and enable margin
# ----------------------------------------------------------------------------
"""Reads access.dat and access_reads.txt from $SIGNOFF_DIR (or a folder given)
and prints t_acc_ns, the worst read, read_errors and enable_margin_ns, with
the timing of each read."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveforms import crossings, read_columns  # noqa: E402

CLOCK = "clk"
PRECHARGE = "pch"
SUPPLY = "vdd"
LATCH = "xcol.xper.q"
OUTPUT = "dout"
ENABLES = ["xcol.xper.en_rbl_b", "xcol.xper.en_rblb_b", "xcol.xper.en_rbl", "xcol.xper.en_rblb"]

# DOUT is sampled at the falling clock edge after the capturing edge, where
# the macro's own checker samples it

# the line that a read discharges must be precharged to this share of VDD
PRECHARGED = 0.9

# an enable has settled once it stays within this share of VDD of its rail
SETTLED = 0.1

SCHEDULE_HEADER = ["name", "cycle", "rwl", "line", "node", "edge", "data"]
EDGES = ("rise", "fall", "none")


class AccessError(Exception):
    pass


@dataclass
class Read:
    name: str
    cycle: int
    rwl: str
    line: str
    node: str
    edge: str
    data: int


@dataclass
class Timing:
    name: str
    access: float | None
    pch_start: float
    rwl_rise: float
    window: float
    dout_cq: float | None = None
    error: str | None = None
    enable_margin: float | None = None


# ----------------------------------------------------------------------------
# Input files
# ----------------------------------------------------------------------------

def vector_name(column):
    """v(xcol.xper.q) and xcol.xper.q name the same node."""
    column = column.strip().lower()
    if column.startswith("v(") and column.endswith(")"):
        return column[2:-1]
    return column


def read_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and
    wr_singlescale, by vector name."""
    return read_columns(path, AccessError, vector_name)


def read_schedule(path):
    """Reads of the bench, one a line under a header. Edge none marks a
    correct prediction, which leaves the latch at its preset."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != SCHEDULE_HEADER:
        raise AccessError(f"{path}: header must be {' '.join(SCHEDULE_HEADER)}")
    reads = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(SCHEDULE_HEADER):
            raise AccessError(f"{path} line {number}: expected {len(SCHEDULE_HEADER)} fields")
        name, cycle, rwl, line, node, edge, data = fields
        if not cycle.isdigit() or data not in ("0", "1") or edge not in EDGES:
            raise AccessError(f"{path} line {number}: cycle, edge or data is garbled")
        read = Read(name, int(cycle), vector_name(rwl), vector_name(line), vector_name(node), edge, int(data))
        if read.node == LATCH and edge != "none" and (edge == "rise") != (read.data == 1):
            raise AccessError(f"{path} line {number}: a {edge} of the latch cannot give data {data}")
        reads.append(read)
    if not reads:
        raise AccessError(f"{path}: no reads")
    if len({read.name for read in reads}) != len(reads):
        raise AccessError(f"{path}: read names repeat")
    return reads


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def first_between(times, start, stop):
    inside = times[(times >= start) & (times < stop)]
    return inside[0] if inside.size else None


def last_between(times, start, stop):
    inside = times[(times >= start) & (times < stop)]
    return inside[-1] if inside.size else None


def flattened(name):
    """Names that a node of a subcircuit may take in a flat extracted netlist,
    where xcol.xper.q becomes xcol.xper_q."""
    parts = name.split(".")
    if len(parts) < 3:
        return []
    return [parts[0] + "." + "_".join(parts[1:]), ".".join(parts[:-2] + [parts[-2] + "_" + parts[-1]])]


def alias_flattened(waves, names):
    """Gives each missing hierarchical name the waveform of its flat name,
    where exactly one flat name is present."""
    for name in names:
        if name in waves:
            continue
        found = {flat for flat in flattened(name) if flat in waves}
        if len(found) == 1:
            waves[name] = waves[found.pop()]


def value_at(waves, name, when):
    return float(np.interp(when, waves["time"], waves[name]))


def settling(waves, name, start, stop, vdd):
    """Last time in [start, stop) at which an enable enters the band within
    SETTLED of the rail that it holds at stop, or None if it stays inside
    the band over the whole cycle."""
    final = value_at(waves, name, stop)
    high = final > vdd / 2
    rail = vdd if high else 0.0
    if abs(final - rail) > SETTLED * vdd:
        raise AccessError(f"{name} stands at {final:.3f} V, off its rail, at the edge that ends the read")
    level = (1 - SETTLED) * vdd if high else SETTLED * vdd
    entry = last_between(crossings(waves["time"], waves[name], level, "rise" if high else "fall"), start, stop)
    return entry


def enable_margin(waves, start, stop, pch, vdd):
    """pch start less the last enable settling, or None if no enable moved."""
    settled = [time for time in (settling(waves, name, start, stop, vdd) for name in ENABLES) if time is not None]
    return pch - max(settled) if settled else None


def flip_of(waves, read, rwl, stop, half):
    """Time at which the read's node flips once after RWL and holds until the
    capturing edge, or the reason that it does not."""
    time, node = waves["time"], waves[read.node]
    old_high = read.edge == "fall"
    if (value_at(waves, read.node, rwl) > half) != old_high:
        return None, f"{read.node} already held the new value when RWL rose"
    flip = first_between(crossings(time, node, half, read.edge), rwl, stop)
    if flip is None:
        return None, f"{read.node} never flipped"
    back = "fall" if read.edge == "rise" else "rise"
    if first_between(crossings(time, node, half, back), flip, stop) is not None:
        return None, f"{read.node} flipped back before the capturing edge"
    return flip, None


def held(waves, read, rwl, stop, half):
    """None if the node of a correct prediction holds the data from RWL to the
    capturing edge, or the reason that it does not."""
    time, node = waves["time"], waves[read.node]
    if (value_at(waves, read.node, rwl) > half) != bool(read.data):
        return f"{read.node} was not preset to the data when RWL rose"
    for edge in ("rise", "fall"):
        if first_between(crossings(time, node, half, edge), rwl, stop) is not None:
            return f"{read.node} moved between RWL and the capturing edge"
    return None


def measure(waves, read, vdd):
    """Timing of one read. A read is wrong when its precharged line stood
    below PRECHARGED of VDD when RWL rose, when its node does not behave as
    its edge says, or when the latch at the capturing edge or DOUT at its
    sample holds other data than the stored word. A run that cannot be
    measured (no RWL, no pch before RWL, a missing waveform) fails."""
    for name in (CLOCK, PRECHARGE, LATCH, OUTPUT, read.rwl, read.line, read.node, *ENABLES):
        if name not in waves:
            raise AccessError(f"{read.name}: waveform {name} is missing")
    time = waves["time"]
    half = vdd / 2

    edges = crossings(time, waves[CLOCK], half, "rise")
    if read.cycle + 1 >= edges.size:
        raise AccessError(f"{read.name}: the run ends before the edge after cycle {read.cycle}")
    start, stop = edges[read.cycle], edges[read.cycle + 1]

    rwl = first_between(crossings(time, waves[read.rwl], half, "rise"), start, stop)
    if rwl is None:
        raise AccessError(f"{read.name}: {read.rwl} never rose")
    pch = first_between(crossings(time, waves[PRECHARGE], half, "rise"), start, stop)
    if pch is None or pch > rwl:
        raise AccessError(f"{read.name}: no precharge pulse before RWL")
    sample = first_between(crossings(time, waves[CLOCK], half, "fall"), stop, time[-1])
    if sample is None:
        raise AccessError(f"{read.name}: the run ends before DOUT is sampled")

    timing = Timing(read.name, None, pch - start, rwl - start, stop - rwl,
                    enable_margin=enable_margin(waves, start, stop, pch, vdd))

    errors = []
    if value_at(waves, read.line, rwl) < PRECHARGED * vdd:
        errors.append(f"{read.line} was not precharged when RWL rose")
    if read.edge == "none":
        reason = held(waves, read, rwl, stop, half)
        flip = None
    else:
        flip, reason = flip_of(waves, read, rwl, stop, half)
    if reason:
        errors.append(reason)
    if (value_at(waves, LATCH, stop) > half) != bool(read.data):
        errors.append("the latch holds the wrong data at the capturing edge")
    if (value_at(waves, OUTPUT, sample) > half) != bool(read.data):
        errors.append("DOUT captured the wrong data")
    if errors:
        timing.error = "; ".join(errors)
        return timing

    if flip is not None:
        timing.access = flip - rwl

    # clock-to-output of DOUT, where the read changes it
    if (value_at(waves, OUTPUT, stop) > half) != bool(read.data):
        change = first_between(crossings(time, waves[OUTPUT], half, "rise" if read.data else "fall"), stop, sample)
        timing.dout_cq = change - stop
    return timing


def measure_all(waves, reads):
    if SUPPLY not in waves:
        raise AccessError(f"waveform {SUPPLY} is missing")
    vdd = float(np.mean(waves[SUPPLY]))
    alias_flattened(waves, [LATCH, *ENABLES] + [name for read in reads for name in (read.line, read.node)])
    if not 0.5 < vdd < 2.0:
        raise AccessError(f"supply of {vdd:.3f} V is not a core supply")
    return [measure(waves, read, vdd) for read in reads]


def report(timings):
    """Figures of the run. The access of a wrong read is not defined, so
    t_acc_ns, the worst read, is left out while any read is wrong, and only
    the reads that were right are timed one by one. The DOUT clock-to-output
    and the enable margin are taken over the reads that were right."""
    timed = [timing for timing in timings if timing.access is not None]
    if not timed:
        raise AccessError("no read flipped the latch correctly, so t_acc is not measured")
    errors = sum(timing.error is not None for timing in timings)
    lines = []
    if not errors:
        lines.append(f"t_acc_ns = {max(timing.access for timing in timed) * 1e9:.4f}")
    lines += [f"t_acc_{timing.name}_ns = {timing.access * 1e9:.4f}" for timing in timed]
    lines.append(f"read_errors = {errors}")
    margins = [timing.enable_margin for timing in timings if timing.enable_margin is not None]
    if not margins:
        raise AccessError("no line enable moved in any read, so the enable margin is not measured")
    lines.append(f"enable_margin_ns = {min(margins) * 1e9:.4f}")
    lines.append(f"pch_start_ns = {max(timing.pch_start for timing in timings) * 1e9:.4f}")
    lines.append(f"rwl_rise_ns = {max(timing.rwl_rise for timing in timings) * 1e9:.4f}")
    lines.append(f"eval_window_ns = {min(timing.window for timing in timings) * 1e9:.4f}")
    changes = [timing.dout_cq for timing in timings if timing.dout_cq is not None]
    if not changes:
        raise AccessError("no read changes DOUT, so its clock-to-output is not measured")
    lines.append(f"dout_cq_ns = {max(changes) * 1e9:.4f}")
    return lines


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        raise AccessError("no run folder given and SIGNOFF_DIR is not set")
    waves = read_waveforms(folder / "access.dat")
    reads = read_schedule(folder / "access_reads.txt")
    timings = measure_all(waves, reads)
    for line in report(timings):
        print(line)
    for timing in timings:
        if timing.error:
            print(f"access.py: {timing.name} is wrong: {timing.error}", file=sys.stderr)
    if any(timing.error for timing in timings):
        print("access.py: t_acc_ns is not printed while a read is wrong", file=sys.stderr)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (AccessError, OSError) as error:
        print(f"access.py: {error}", file=sys.stderr)
        sys.exit(1)
