#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ifreg_setup.py : setup and hold of the interface registers
# ----------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "scripts" / "ifreg_setup.sp"
CELLS = ROOT / "cells" / "tg_ifreg.sp"

# name: MOS, resistor and capacitor sections, supply, temperature
CORNERS = {
    "ss": ("mos_ss", "res_wcs", "cap_wcs", 1.08, 0),
    "ff": ("mos_ff", "res_bcs", "cap_bcs", 1.32, 0),
}

PUSH_OUT = 1.10
GLITCH = 0.10
EARLY = 1.5e-9
NEVER = 3.5e-9
SETUP_SEARCH = (-0.2e-9, 0.6e-9)
HOLD_SEARCH = (-0.3e-9, 0.5e-9)
RESOLUTION = 4e-12

MEASURES = ("t_clock", "t_en_rise", "t_en_fall", "t_row", "gate_peak", "en_end", "row_end",
            "sel_high", "t_en_data", "t_row_data", "t_wb_data")
MEASURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)")
DATA = {"rd_en_d": "t_en_data", "row_load": "t_row_data", "wb_load": "t_wb_data"}

# (check, input, polarity)
CASES = {
    "ss": (("setup", "rd_en_d", 1), ("setup", "rd_en_d", 0), ("setup", "row_load", 1),
           ("setup", "row_load", 0), ("setup", "wb_load", 1),
           ("hold", "rd_en_d", 1), ("hold", "rd_en_d", 0), ("hold", "row_load", 1)),
    "ff": (("hold", "rd_en_d", 1), ("hold", "rd_en_d", 0), ("hold", "row_load", 1)),
}


class SetupError(Exception):
    pass


# ----------------------------------------------------------------------------
# One run's figures
# ----------------------------------------------------------------------------

def parse_measures(text):
    """Measured values by name, with voltages in units of the supply; a failed measure is absent."""
    values = {}
    for line in text.splitlines():
        match = MEASURE_LINE.match(line.strip())
        if not match or match.group(1) not in MEASURES:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise SetupError(f"garbled measure line: {line.strip()}")
    if "t_clock" not in values or "gate_peak" not in values:
        raise SetupError("the run has no clock edge or gate peak, so it did not finish")
    return values


def output_delay(values, signal, rising):
    """Clock-to-output delay of the checked output, None where it never moved."""
    if signal == "rd_en_d":
        name = "t_en_rise" if rising else "t_en_fall"
    elif signal == "row_load" and rising:
        name = "t_row"
    else:
        return None
    return values[name] - values["t_clock"] if name in values else None


def captured(values, signal, rising, reference):
    """True where the register took the new value in time and kept it."""
    if signal == "wb_load":
        return values.get("sel_high", 0.0) > 0.5
    if signal == "row_load" and not rising:
        return values["gate_peak"] < GLITCH
    delay = output_delay(values, signal, rising)
    if delay is None or delay > PUSH_OUT * reference:
        return False
    end = values.get("en_end" if signal == "rd_en_d" else "row_end")
    return end is not None and (end > 0.5) == bool(rising)


def margin_at(values, check, signal):
    """Setup (clock minus data) or hold (data minus clock) of the run, in s."""
    name = DATA[signal]
    if name not in values:
        raise SetupError(f"{signal} never crossed half supply")
    offset = values["t_clock"] - values[name]
    return offset if check == "setup" else -offset


def bisect(passes, low, high, resolution):
    """Least offset that still passes, from a failing low and a passing high."""
    if not passes(high):
        raise SetupError(f"no capture even at {high * 1e9:.3f} ns from the edge")
    if passes(low):
        raise SetupError(f"capture even at {low * 1e9:.3f} ns from the edge")
    while high - low > resolution:
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def worst(margins):
    """Name and value of the longest setup or hold."""
    if not margins:
        raise SetupError("nothing was measured")
    name = max(margins, key=lambda key: margins[key])
    return name, margins[name]


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def simulate(folder, lead, lag, rising):
    (folder / "stimulus.sp").write_text(
        f".param lead = {lead:.6e}\n.param lag = {lag:.6e}\n.param rising = {rising}\n")
    result = subprocess.run(["ngspice", "-b", "ifreg_setup.sp"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SetupError(f"ngspice failed in {folder}")
    return parse_measures(result.stdout)


def measure(corner, out):
    folder = out / corner
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    os.environ["PDK"] = "ihp-sg13g2"
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    shutil.copy(DECK, folder / "ifreg_setup.sp")
    shutil.copy(CELLS, folder / "cells.sp")
    mos, res, cap, vdd, temp = CORNERS[corner]
    (folder / "corner.sp").write_text(
        f".lib cornerMOSlv.lib {mos}\n.lib cornerRES.lib {res}\n.lib cornerCAP.lib {cap}\n"
        f".temp {temp}\n.param vsupply = {vdd}\n")

    runs = {}

    def run(lead, lag, rising):
        key = (round(lead * 1e15), round(lag * 1e15), rising)
        if key not in runs:
            runs[key] = simulate(folder, lead, lag, rising)
        return runs[key]

    margins = {}
    for check, signal, rising in CASES[corner]:
        reference = output_delay(run(EARLY, NEVER, rising), signal, rising)
        if check == "setup":
            offset = bisect(lambda lead: captured(run(lead, NEVER, rising), signal, rising, reference),
                            *SETUP_SEARCH, RESOLUTION)
            values = run(offset, NEVER, rising)
        else:
            offset = bisect(lambda lag: captured(run(EARLY, lag, rising), signal, rising, reference),
                            *HOLD_SEARCH, RESOLUTION)
            values = run(EARLY, offset, rising)
        name = f"{check} {signal} {'rise' if rising else 'fall'}"
        margins[name] = margin_at(values, check, signal)
        print(f"{corner} {name} = {margins[name] * 1e9:.3f} ns", flush=True)

    for check in ("setup", "hold"):
        found = {name: value for name, value in margins.items() if name.startswith(check)}
        if found:
            name, value = worst(found)
            print(f"{corner} worst {check} = {name}")
            print(f"{check}_{corner}_ns = {value * 1e9:.3f}", flush=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("--corner", choices=sorted(CORNERS), required=True)
    args = parser.parse_args()
    try:
        measure(args.corner, Path(args.out).resolve())
    except SetupError as error:
        print(f"ifreg_setup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
