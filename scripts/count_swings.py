#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# count_swings.py : read-line swings of every read in the power run
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from waveforms import read_table  # noqa: E402

LINES_FILE = "power_lines.dat"
READS_FILE = "power_reads.txt"
COLUMNS = 16
FIRST_EDGE = 23                 # the power average starts at this edge
HIGH_SHARE = 0.8                # a precharged line stands above this share of VDD
LOW_SHARE = 0.5                 # a discharged line falls below this share of VDD
LATE_NS = 0.3                   # a line may still cross just after the next edge

LINE_NAME = re.compile(r"v\((rblb?)(\d+)\)")
LOG_LINE = re.compile(r"(read|write) (\d+) (\d+)|slot (\d+)")


class MeasurementError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_lines(path):
    """Returns time, clock and {(column, line): voltage} from a wrdata file with vector names."""
    names, data = read_table(path, MeasurementError)
    if "v(clk)" not in names:
        raise MeasurementError(f"{path}: the header has no v(clk) column")

    lines = {}
    for index, name in enumerate(names):
        if match := LINE_NAME.fullmatch(name):
            lines[int(match[2]), match[1]] = data[:, index]
    missing = [(column, line) for column in range(COLUMNS) for line in ("rbl", "rblb") if (column, line) not in lines]
    if missing:
        raise MeasurementError(f"{path}: no waveform of " + ", ".join(f"{l}{c}" for c, l in missing))
    return data[:, 0], data[:, names.index("v(clk)")], lines


def read_log(path):
    """Returns the edges of accepted reads and the number of accepted writes from the driver's log."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    reads, writes = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = LOG_LINE.fullmatch(line.strip())
        if not match:
            raise MeasurementError(f"{path}:{number} is not a driver line: {line!r}")
        if match[1] == "read":
            reads.append(int(match[2]))
        elif match[1] == "write":
            writes.append(int(match[2]))
    return reads, writes


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def rising_edges(time, clock):
    """Times at which the clock rises through half its swing."""
    half = 0.5 * (clock.max() + clock.min())
    above = clock >= half
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (half - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + share * (time[index + 1] - time[index])


def swings(time, voltage, start, stop, vdd):
    """True if the line stands precharged after start and then falls low before stop."""
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasurementError(f"no time point between {start:.3e} and {stop:.3e} s")
    window = voltage[inside]
    high = np.nonzero(window > HIGH_SHARE * vdd)[0]
    if high.size == 0:
        return False
    return bool((window[high[0]:] < LOW_SHARE * vdd).any())


def count(time, clock, lines, reads, writes, first_edge=FIRST_EDGE):
    """Returns (reads counted, line swings, reads with a column whose lines never fell)."""
    edges = rising_edges(time, clock)
    vdd = clock.max()
    if len(writes) < COLUMNS:
        raise MeasurementError(f"only {len(writes)} of the 16 rows were written")
    if max(writes) >= first_edge:
        raise MeasurementError(f"a write was accepted at edge {max(writes)}, inside the averaged window")

    counted, total, short = 0, 0, []
    for edge in reads:
        if edge < first_edge or edge >= len(edges):
            continue
        start, stop = edges[edge - 1], edges[edge] + LATE_NS * 1e-9
        for column in range(COLUMNS):
            fell = sum(swings(time, lines[column, line], start, stop, vdd) for line in ("rbl", "rblb"))
            total += fell
            if fell == 0:
                short.append((edge, column))
        counted += 1
    if counted == 0:
        raise MeasurementError(f"no read was accepted from edge {first_edge} to the end of the run")
    return counted, total, short


def main(argv):
    folder = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, clock, lines = read_lines(folder / LINES_FILE)
        reads, writes = read_log(folder / READS_FILE)
        counted, total, short = count(time, clock, lines, reads, writes)
    except MeasurementError as error:
        print(f"count_swings: {error}", file=sys.stderr)
        return 1

    print(f"reads_counted = {counted}")
    print(f"line_swings = {total}")
    print(f"swings_per_read = {total / counted:.3f}")
    if short:
        for edge, column in short[:10]:
            print(f"count_swings: no line of column {column} fell in the read at edge {edge}", file=sys.stderr)
        print(f"count_swings: {len(short)} column reads without a line swing", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
