#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_macro.py : types out the macro top-level netlist
# ----------------------------------------------------------------------------
"""Writes the macro top level in two forms from one description.

cells/tg_macro.sp serves the function and energy runs. The controller's state
logic runs there as its synthesized netlist in Icarus through d_cosim, and kit
buffers drive every net that it sends into the transistors. cells/tg_macro_power.sp
serves the power run and holds the whole controller at transistor level. Everything else, the interface registers included, is the same.

ngspice silently leaves every port of a subcircuit unconnected once it has more
than 101 of them (102 ports gave a dead clock buffer in a two-device test), and
the macro has 109. The top level is therefore a netlist fragment whose port
nets are top-level nodes named as the ports, and a deck includes it in place
of an instance."""

import sys
from pathlib import Path

from netlist_to_spice import wrapped

WORDS, BITS = 16, 16
BLOCKS = ["tg_cell", "tg_lvlshift", "tg_rowdec", "tg_timing", "tg_colper", "tg_wdrv", "tg_column", "tg_monitor",
          "tg_ifreg"]

# estimated wire at 0.15 fF/um on the floorplan of a bank 192 um wide: each
# shared bus runs about 210 um, CLK about 150 um from the pin to the clock
# buffer and the interface registers, and the wordline enables a short way
# into the row decoder
WIRE_FF = {
    "pch": 32, "pchb": 32, "clk_dout": 32, "clk_wb": 32, "wb_sel": 32,
    "wr_sel": 32, "wr_en": 32, "rwl_en": 6, "wwl_en": 6, "clk_core": 25,
}

# A wordline crosses 192 um of array and about 20 um from its driver.
WORDLINE_FF = 32

# Sixteen rows make 74.6 um of read and write line, and about 10 um more run
# into the line head, ~13 fF. The lines are ports of the column, so the
# estimate sits here until the extracted column takes its place.
LINE_FF = 13
LINES = ["rbl", "rblb", "wbl", "wblb"]


def bus(name, width):
    return [f"{name}{index}" for index in range(width)]


# ----------------------------------------------------------------------------
# Controller ports
# ----------------------------------------------------------------------------
# inputs in the order of tb/tg_ctrl_cosim.v, most significant first
CONTROL_INPUTS = ["trip"] + bus("addr", 4)[::-1] + ["wen", "ren", "start", "clk_core"]

# outputs in the order of tb/tg_ctrl_cosim.v, port by port, most significant first
CONTROL_OUTPUTS = (["mon_arm", "mon_clear", "wb_load", "data_load", "row_load", "wr_sel_d", "wr_en_d"]
                   + bus("wr_row_d", 4)[::-1] + ["rd_en_d"] + bus("rd_row_d", 4)[::-1] + ["cal_done", "busy"]
                   + bus("interval", 16)[::-1])

# the subcircuit's port order, as netlist_to_spice writes it from the RTL
CONTROL_PORTS = (["clk_core", "start", "ren", "wen"] + bus("addr", 4) + ["trip", "busy", "cal_done"]
                 + bus("interval", 16) + bus("rd_row_d", 4) + ["rd_en_d"] + bus("wr_row_d", 4)
                 + ["wr_en_d", "wr_sel_d", "row_load", "data_load", "wb_load", "mon_clear", "mon_arm", "vdd", "vss"])

INTERFACE_PORTS = (["clk_core"] + bus("rd_row_d", 4) + ["rd_en_d"] + bus("wr_row_d", 4)
                   + ["wr_en_d", "wr_sel_d", "row_load", "data_load", "wb_load"] + bus("wdata", BITS)
                   + bus("rd_row", 4) + ["rd_en"] + bus("wr_row", 4) + ["wr_en", "wr_sel"] + bus("wdata_q", BITS)
                   + ["clk_dout", "clk_wb", "wb_sel", "vdd", "vss"])


def cosim_controller():
    """Bridges and kit buffers around the controller's state logic in Icarus."""
    lines = ["* controller state logic in Icarus",
             "* ngspice runs one Icarus simulation per process, so the deck's own d_cosim",
             "* instance runs tb/tg_ctrl_cosim.v beside its driver, from the digital nets",
             "* " + CONTROL_INPUTS[0] + "_ds to " + CONTROL_INPUTS[-1] + "_ds and to the nets "
             + CONTROL_OUTPUTS[0] + "_dq to " + CONTROL_OUTPUTS[-1] + "_dq.",
             "* The inputs switch at half the supply, with no unknown band, because the",
             "* kit's flip-flop models treat a clock that passes through x as an edge.",
             "* Each output reaches its analog net through a dac bridge with 50 ps edges",
             "* and a kit buffer, whose delay and edges follow the corner.",
             ".model ctrl_sense adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)",
             ".model ctrl_drive dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p)"]
    lines += wrapped(["actrl_sense", "[" + " ".join(CONTROL_INPUTS) + "]",
                      "[" + " ".join(f"{net}_ds" for net in CONTROL_INPUTS) + "]", "ctrl_sense"])
    lines += wrapped(["actrl_drive", "[" + " ".join(f"{net}_dq" for net in CONTROL_OUTPUTS) + "]",
                      "[" + " ".join(f"{net}_a" for net in CONTROL_OUTPUTS) + "]", "ctrl_drive"])
    for net in reversed(CONTROL_OUTPUTS):
        lines.append(f"xcb_{net:<10} {net:<10} {net + '_a':<12} vdd vss sg13g2_buf_1")
    return lines


def netlist(power=False):
    rule = "* " + "-" * 76
    if power:
        title = "* tg_macro_power.sp : macro top level with the controller on transistors"
        use = "* Power run: the controller netlist is built from rtl/tg_ctrl.sv by make ctrl."
    else:
        title = "* tg_macro.sp : macro top level with the controller state logic in Icarus"
        use = "* Function and energy runs: the deck's d_cosim instance runs the netlist built by make ctrl."
    lines = [rule, title, rule,
             "* Generated by scripts/gen_macro.py; edit the script, not this file.", use, "",
             "* Netlist fragment: the port nets are top-level nodes named as the ports,",
             "* because ngspice disconnects the ports of a subcircuit beyond the 101st.",
             "* A deck includes this file and drives the nets " + ", ".join(["clk", "addr0..3", "wdata0..15", "ren", "wen", "start", "mode0..31", "pconst0..15"]) + ",",
             "* and supplies vdd, vwwl and vss.", ""]
    if power:
        lines.append(".include ../build/ctrl/tg_ctrl.sp")
    lines += [f".include {block}.sp" for block in BLOCKS] + [""]

    lines += ["* clock buffer",
              "xckp1  clk_mid   clk      vdd vdd sg13_lv_pmos w=2.00u l=0.13u   $ small load on the CLK pin",
              "xckn1  clk_mid   clk      vss vss sg13_lv_nmos w=1.00u l=0.13u   $ half the pmos",
              "xckp2  clk_core  clk_mid  vdd vdd sg13_lv_pmos w=8.00u l=0.13u   $ controller, interface registers and timing block",
              "xckn2  clk_core  clk_mid  vss vss sg13_lv_nmos w=4.00u l=0.13u   $ half the pmos", ""]

    if power:
        lines += ["* controller", "xctrl " + " ".join(CONTROL_PORTS) + " tg_ctrl", ""]
    else:
        lines += cosim_controller() + [""]

    lines += ["* interface registers"] + wrapped(["xifreg"] + INTERFACE_PORTS + ["tg_ifreg"]) + [""]

    lines += ["* timing", "xtiming clk_core rd_en wr_en pch pchb rwl_en wwl_en vdd vss tg_timing", ""]

    decoder = bus("rd_row", 4) + ["rwl_en"] + bus("wr_row", 4) + ["wwl_en"] + bus("rwl", WORDS) + bus("wwl", WORDS)
    lines += ["* row decoders", "xrowdec " + " ".join(decoder + ["vdd", "vwwl", "vss"]) + " tg_rowdec", ""]

    lines.append("* columns")
    for column in range(BITS):
        nodes = (bus("rwl", WORDS) + bus("wwl", WORDS)
                 + ["pch", "pchb", f"mode{2 * column}", f"mode{2 * column + 1}", f"pconst{column}", "clk_dout", "clk_wb",
                    "wb_sel", f"wdata_q{column}", "wr_sel", "wr_en", f"dout{column}"]
                 + [f"{line}{column}" for line in LINES] + ["vdd", "vss"])
        lines.append(f"xcol{column} " + " ".join(nodes) + " tg_column")
    lines.append("")

    lines += ["* retention monitor", "xmonitor mon_arm mon_clear trip vdd vwwl vss tg_monitor", ""]

    lines.append("* control wire loads")
    for net, load in WIRE_FF.items():
        lines.append(f"xw_{net:<10} {net:<10} vss cparasitic c={load}f")
    lines.append("")

    lines.append("* read and write line wire loads, until the column is extracted in place")
    for column in range(BITS):
        for line in LINES:
            lines.append(f"xw_{line}{column:<6} {line + str(column):<10} vss cparasitic c={LINE_FF}f")
    lines.append("")

    lines.append("* wordline wire loads, until the row decoder is drawn")
    for net in bus("rwl", WORDS) + bus("wwl", WORDS):
        lines.append(f"xw_{net:<10} {net:<10} vss cparasitic c={WORDLINE_FF}f")
    lines += [""]
    return "\n".join(lines)


if __name__ == "__main__":
    cells = Path(__file__).resolve().parent.parent / "cells"
    targets = [Path(name) for name in sys.argv[1:3]] or [cells / "tg_macro.sp", cells / "tg_macro_power.sp"]
    if len(targets) != 2:
        sys.exit("usage: gen_macro.py [FUNCTION_TOP POWER_TOP]")
    targets[0].write_text(netlist(power=False))
    targets[1].write_text(netlist(power=True))
