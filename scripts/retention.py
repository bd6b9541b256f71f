#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# retention.py : worst-cell retention and monitor trip from waveforms
# ----------------------------------------------------------------------------

import math
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from waveforms import read_columns  # noqa: E402

DATA_FILE = "retention.dat"
CONTROLLER = pathlib.Path(__file__).resolve().parent.parent / "rtl" / "tg_ctrl.sv"
CLOCK_PERIOD_US = 5e-3
CAP_LINE = re.compile(r"^\s*localparam\s+int\s+unsigned\s+CAP_CYCLES\s*=\s*(\d+)\s*;", re.MULTILINE)


class MeasurementError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveform file
# ----------------------------------------------------------------------------

def read_waveforms(path):
    """Columns of the wrdata file by lower-case name; ngspice repeats the time
    column when it is saved as a vector too, and the first one is kept."""
    return read_columns(path, MeasurementError, repeats=True)


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def crossing(time, values, level, rising, after=-math.inf):
    """First time after `after` at which values pass level, or None."""
    above = values >= level
    if rising:
        edges = np.flatnonzero(~above[:-1] & above[1:])
    else:
        edges = np.flatnonzero(above[:-1] & ~above[1:])
    for index in edges:
        start, end = time[index], time[index + 1]
        if end <= after:
            continue
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        moment = start + fraction * (end - start)
        if moment > after:
            return moment
    return None


def level_before(time, values, moment):
    return float(np.interp(moment, time, values))


def constant(waveforms, name):
    if name not in waveforms:
        raise MeasurementError(f"the waveforms lack {name}")
    return float(np.median(waveforms[name]))


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def measure(waveforms):
    for name in ("wwl0", "arm", "clear", "trip"):
        if name not in waveforms:
            raise MeasurementError(f"the waveforms lack {name}")
    time = waveforms["time"]
    vdd = constant(waveforms, "vdd")
    vwwl = constant(waveforms, "vwwl")
    vret = constant(waveforms, "vret_level")
    half = vdd / 2

    # write end and release
    wwl_rise = crossing(time, waveforms["wwl0"], vwwl / 2, rising=True)
    if wwl_rise is None:
        raise MeasurementError("WWL never rises, so no cell was written")
    write_end = crossing(time, waveforms["wwl0"], vwwl / 2, rising=False, after=wwl_rise)
    if write_end is None:
        raise MeasurementError("WWL never falls after the write")
    clear_end = crossing(time, waveforms["clear"], half, rising=False)
    release = crossing(time, waveforms["arm"], half, rising=False)
    if clear_end is None or release is None:
        raise MeasurementError("the monitor is never cleared or never released")

    # monitor states before release
    if level_before(time, waveforms["trip"], clear_end) < half:
        raise MeasurementError("trip reads 0 after clear")
    if level_before(time, waveforms["trip"], release) > half:
        raise MeasurementError("trip reads 1 after arm")

    # stored-high nodes
    nodes = sorted(name for name in waveforms if name.endswith((".sn", ".snb")))
    if not nodes:
        raise MeasurementError("the waveforms hold no stored-high node")
    worst_node, worst = None, math.inf
    for node in nodes:
        values = waveforms[node]
        if level_before(time, values, write_end) <= vret:
            raise MeasurementError(f"{node} is below vret when the write ends")
        moment = crossing(time, values, vret, rising=False, after=write_end)
        if moment is not None and moment - write_end < worst:
            worst_node, worst = node, moment - write_end

    if worst_node is None:
        raise MeasurementError("no stored-high node falls to vret; lengthen the run")
    trip = crossing(time, waveforms["trip"], half, rising=True, after=release)
    if trip is None:
        raise MeasurementError("trip never rises after release; lengthen the run")
    trip -= release

    return {
        "worst_us": worst * 1e6,
        "trip_us": trip * 1e6,
        "trip_ratio": trip / worst,
        "worst_node": worst_node,
        "nodes": len(nodes),
    }


# ----------------------------------------------------------------------------
# Refresh cap of the controller
# ----------------------------------------------------------------------------

def cap_cycles(path=None):
    """The cap C of the trip count, in clock cycles, as the controller's RTL states it."""
    path = pathlib.Path(CONTROLLER if path is None else path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    found = CAP_LINE.findall(path.read_text())
    if len(found) != 1:
        raise MeasurementError(f"{path} states CAP_CYCLES {len(found)} times, not once")
    cycles = int(found[0])
    if cycles <= 0:
        raise MeasurementError(f"{path} states a cap of {cycles} cycles")
    return cycles


def main(arguments):
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = measure(read_waveforms(pathlib.Path(folder) / DATA_FILE))
        cap_us = cap_cycles() * CLOCK_PERIOD_US
    except MeasurementError as error:
        print(f"retention: {error}", file=sys.stderr)
        return 1
    result["cap_ratio"] = cap_us / result["worst_us"]
    print(f"worst cell of {result['nodes']}: {result['worst_node']}")
    print(f"refresh cap: {cap_us:.6g} us")
    for name in ("worst_us", "trip_us", "trip_ratio", "cap_ratio"):
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
