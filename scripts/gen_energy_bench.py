#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_energy_bench.py : writes the energy run of the whole macro
# ----------------------------------------------------------------------------
"""Writes benches/energy.sp: the macro of scripts/gen_macro.py as the function
runs use it, with the controller's state logic in Icarus, every block on its
own supply source, writes and reads from tb/tg_energy_driver.v, and the supply
currents written for scripts/energy.py. The controller's energy comes from its
own run (scripts/gen_ctrl_energy_bench.py)."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gen_macro  # noqa: E402
from netlist_to_spice import wrapped  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BITS = gen_macro.BITS

# ----------------------------------------------------------------------------
# Column modes
# ----------------------------------------------------------------------------
# (name, mode0, mode1, pconst) of each group of four columns; the driver gives
# columns c, c+4, c+8 and c+12 the same bits, so every group reads the same data
GROUPS = [
    ("precharge-every-read",          0, 0, 0),
    ("predict-constant, PCONST 0",    1, 0, 0),
    ("predict-constant, PCONST 1",    1, 0, 1),
    ("predict-previous",              0, 1, 0),
]
COLUMN_MODES = [GROUPS[column // 4] for column in range(BITS)]

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
# supply node of each instance, by the instance's name or prefix; the kit
# buffers that stand in for the controller's output stage get a supply of
# their own, which the energy of a read cycle leaves out
INSTANCE_SUPPLIES = {
    "xck":      {"vdd": "vdd_clock"},
    "xcb_":     {"vdd": "vdd_ctrl_out"},
    "xtiming":  {"vdd": "vdd_timing"},
    "xrowdec":  {"vdd": "vdd_rowdec", "vwwl": "vwwl_rowdec"},
    "xifreg":   {"vdd": "vdd_rowdec"},
    "xmonitor": {"vdd": "vdd_monitor", "vwwl": "vwwl_monitor"},
}
for _column in range(BITS):
    INSTANCE_SUPPLIES[f"xcol{_column}"] = {"vdd": f"vdd_col{_column}"}

# (source and node, value) of each supply
SUPPLIES = ([(f"vdd_col{column}", "{vdd}") for column in range(BITS)]
            + [("vdd_timing", "{vdd}"), ("vdd_clock", "{vdd}"), ("vdd_rowdec", "{vdd}"),
               ("vwwl_rowdec", "{vwwl}"), ("vdd_ctrl_out", "{vdd}"), ("vdd_monitor", "{vdd}"),
               ("vwwl_monitor", "{vwwl}")])

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
# 2 START cycles, a slot, 8 writes, 17 reads with two slots and the edge
# after the last read; the run ends just after its DOUT is checked.
STOP_NS = 156

REQUESTS = [f"wdata{bit}" for bit in reversed(range(BITS))] + [f"addr{bit}" for bit in reversed(range(4))] + ["wen", "ren", "start"]
SENSED = ["cal_done"] + [f"dout{bit}" for bit in reversed(range(BITS))] + ["busy", "clk"]

# One Icarus image holds the driver and the state logic, whose outputs follow
# an input or a clock edge by this delay, as in the function runs.
COSIM_IMAGE = "build/tb/tg_energy_cosim.vvp"
COSIM_DELAY = "0.3n"


class GenerationError(Exception):
    pass


def instance_supplies(name):
    for prefix, supplies in INSTANCE_SUPPLIES.items():
        if name == prefix or (prefix in ("xck", "xcb_") and name.startswith(prefix)):
            return supplies
    return {}


def split_supplies(line):
    """An instance line of the macro with its supply nets renamed to its block's own."""
    body, dollar, comment = line.partition("$")
    name = body.split()[0]
    for net, own in instance_supplies(name).items():
        body = re.sub(rf"(?<=\s){net}(?=\s|$)", own, body)
    left = {"vdd", "vwwl"} & set(body.split())
    if left:
        raise GenerationError(f"{name} has no supply of its own for {', '.join(sorted(left))}")
    return body + dollar + comment


def macro_lines():
    """The macro as gen_macro types it, from its includes on, for a deck in benches/."""
    lines = []
    for line in gen_macro.netlist(power=False).splitlines():
        # continuation lines join their instance, whose supplies may stand there
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    first = next(index for index, line in enumerate(lines) if line.startswith(".include"))
    cells, benches = ROOT / "cells", ROOT / "benches"
    result = []
    for line in lines[first:]:
        if line.startswith(".include"):
            target = os.path.normpath(cells / line.split()[1])
            result.append(f".include {os.path.relpath(target, benches)}")
        elif line.lower().startswith("x"):
            result.append(split_supplies(line))
        else:
            result.append(line)
    return result


def deck():
    rule = "* " + "-" * 76
    lines = ["telltale-gain macro energy run", rule,
             "* energy.sp : read energy of the whole macro by block", rule,
             "* Generated by scripts/gen_energy_bench.py; edit the script, not this file.", ""]

    lines += macro_lines()

    lines += [rule, "* Supplies, one for each block", rule]
    for node, value in SUPPLIES:
        lines.append(f"{node:<13} {node:<13} 0 {value}")
    lines += [f"{'vvss':<13} {'vss':<13} 0 0", ""]

    lines += [rule, "* Clock, modes and requests", rule,
              "* 200 MHz clock, 50 ohm source, 50 ps edges",
              "vclk  clk_src 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)",
              "rclk  clk_src clk 50", ""]

    lines.append("* column modes, static through 1 kohm")
    for index, (name, *_) in enumerate(GROUPS):
        lines.append(f"*   columns {4 * index:>2} to {4 * index + 3:>2}  {name}")
    for column, (_, mode0, mode1, pconst) in enumerate(COLUMN_MODES):
        for pin, level in ((2 * column, mode0), (2 * column + 1, mode1)):
            lines.append(f"{'vmode' + str(pin):<8} {'m' + str(pin) + '_src':<9} 0 {'{vdd}' if level else '0'}")
            lines.append(f"{'rmode' + str(pin):<8} {'m' + str(pin) + '_src':<9} mode{pin} 1k")
        lines.append(f"{'vpc' + str(column):<8} {'pc' + str(column) + '_src':<9} 0 {'{vdd}' if pconst else '0'}")
        lines.append(f"{'rpc' + str(column):<8} {'pc' + str(column) + '_src':<9} pconst{column} 1k")
    lines.append("")

    lines += ["* writes and reads, 100 ps edges through 500 ohm",
              "* The same d_cosim instance runs the controller's state logic on the digital",
              "* nets of the macro top, because ngspice runs one Icarus simulation per process.",
              ".model sense_bridge adc_bridge(in_low=0.4 in_high=0.7 rise_delay=1p fall_delay=1p)",
              ".model drive_bridge dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p)",
              f'.model driver d_cosim simulation="ivlng" delay={COSIM_DELAY} sim_args=["$ROOT/{COSIM_IMAGE}"]']
    lines += wrapped(["asense", "[" + " ".join(SENSED) + "]", "[" + " ".join(f"{net}_d" for net in SENSED) + "]",
                      "sense_bridge"])
    inputs = [f"{net}_ds" for net in gen_macro.CONTROL_INPUTS] + [f"{net}_d" for net in SENSED]
    outputs = [f"{net}_dq" for net in gen_macro.CONTROL_OUTPUTS] + [f"{net}_q" for net in REQUESTS]
    lines += wrapped(["adriver", "[" + " ".join(inputs) + "]", "[" + " ".join(outputs) + "]", "driver"])
    lines += wrapped(["adrive", "[" + " ".join(f"{net}_q" for net in REQUESTS) + "]",
                      "[" + " ".join(f"{net}_src" for net in REQUESTS) + "]", "drive_bridge"])
    for net in REQUESTS:
        lines.append(f"{'r' + net:<9} {net + '_src':<12} {net} 500")
    lines.append("")

    lines.append("* output loads")
    for net in [f"dout{bit}" for bit in range(BITS)] + ["busy", "cal_done"]:
        lines.append(f"{'xld_' + net:<13} {net:<9} 0 cparasitic c=10f")
    lines.append("")

    saved = ["v(clk)", "v(pch)"] + [f"v({node})" for node, _ in SUPPLIES] + [f"i({node})" for node, _ in SUPPLIES]
    lines += [rule, "* Run", rule,
              "* scripts/energy.py integrates each supply from the end of one precharge",
              "* pulse to the end of the next, so a read's swing, sense and latch toggles,",
              "* DOUT capture and the recharge of its line all fall in its own cycle.",
              "* The driver logs every edge to energy_cycles.txt, and the modes of the",
              "* columns go to energy_modes.txt. Solver and tolerances as in the macro",
              "* function run.",
              ".option method=gear reltol=1e-3 abstol=1e-10 vntol=1e-4 klu rshunt=1e12",
              "* The operating point diverged to NaN on the clock buffer's nodes in the",
              "* function runs, so they start from the low level that CLK holds at 0.",
              ".nodeset v(clk)=0 v(clk_mid)=0 v(clk_core)=0"]
    lines += continued(".save", saved)
    lines += ["", ".control", "set wr_vecnames", "set wr_singlescale", "option numdgt=7",
              f"tran 0.5n {STOP_NS}n"]
    lines.append("wrdata energy.dat " + " ".join(saved))
    lines.append("rusage")
    lines.append('echo "column mode0 mode1 pconst" > energy_modes.txt')
    for column, (_, mode0, mode1, pconst) in enumerate(COLUMN_MODES):
        lines.append(f'echo "{column} {mode0} {mode1} {pconst}" >> energy_modes.txt')
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def continued(card, words, width=100):
    """A netlist card over several lines, continued with +."""
    lines, line = [], card
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return lines


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "benches" / "energy.sp"
    try:
        text = deck()
    except GenerationError as error:
        print(f"gen_energy_bench.py: {error}", file=sys.stderr)
        sys.exit(1)
    target.write_text(text)
