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
WRITTEN_AFTER = 2e-9
NODE_NAME = re.compile(r"^xr(\d+)c(\d+)\.snb?$")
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

def write_window(time, waveforms, row, vwwl):
    """Rise and fall of a row's write wordline at half VWWL, and its highest level."""
    name = f"wwl{row}"
    if name not in waveforms:
        raise MeasurementError(f"the waveforms lack {name}")
    wordline = waveforms[name]
    rise = crossing(time, wordline, vwwl / 2, rising=True)
    if rise is None:
        raise MeasurementError(f"{name} never rises, so row {row} was not written")
    fall = crossing(time, wordline, vwwl / 2, rising=False, after=rise)
    if fall is None:
        raise MeasurementError(f"{name} never falls after the write")
    inside = (time >= rise) & (time <= fall)
    return rise, fall, float(np.max(wordline[inside], initial=float(np.interp(rise, time, wordline))))


def row_of(node):
    found = NODE_NAME.match(node)
    if found is None:
        raise MeasurementError(f"{node} is not a cell's stored node")
    return int(found.group(1))


def measure(waveforms):
    for name in ("arm", "clear", "trip"):
        if name not in waveforms:
            raise MeasurementError(f"the waveforms lack {name}")
    time = waveforms["time"]
    vdd = constant(waveforms, "vdd")
    vwwl = constant(waveforms, "vwwl")
    vret = constant(waveforms, "vret_level")
    half = vdd / 2

    # release of the monitor
    clear_end = crossing(time, waveforms["clear"], half, rising=False)
    release = crossing(time, waveforms["arm"], half, rising=False)
    if clear_end is None or release is None:
        raise MeasurementError("the monitor is never cleared or never released")
    if level_before(time, waveforms["trip"], clear_end) < half:
        raise MeasurementError("trip reads 0 after clear")
    if level_before(time, waveforms["trip"], release) > half:
        raise MeasurementError("trip reads 1 after arm")

    # stored-high nodes, each from the end of its own row's write
    nodes = sorted(name for name in waveforms if name.endswith((".sn", ".snb")))
    if not nodes:
        raise MeasurementError("the waveforms hold no stored-high node")
    windows = {}
    worst_node, worst = None, math.inf
    weakest_node, weakest = None, math.inf
    for node in nodes:
        row = row_of(node)
        if row not in windows:
            windows[row] = write_window(time, waveforms, row, vwwl)
        write_end = windows[row][1]
        values = waveforms[node]
        if level_before(time, values, write_end) <= vret:
            raise MeasurementError(f"{node} is below vret when the write ends")
        if write_end + WRITTEN_AFTER > time[-1]:
            raise MeasurementError(f"the run ends before {node} has settled after its write")
        written = level_before(time, values, write_end + WRITTEN_AFTER)
        if written < weakest:
            weakest_node, weakest = node, written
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
        "written_v": weakest,
        "weakest_node": weakest_node,
        "wwl_high_v": min(window[2] for window in windows.values()),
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
    print(f"weakest written node, {WRITTEN_AFTER * 1e9:g} ns after its WWL falls: {result['weakest_node']}")
    print(f"refresh cap: {cap_us:.6g} us")
    for name in ("worst_us", "trip_us", "trip_ratio", "cap_ratio", "written_v", "wwl_high_v"):
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
