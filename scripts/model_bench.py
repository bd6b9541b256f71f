#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py : block runs, real-number model and its checks
# ----------------------------------------------------------------------------
"""Runs the block decks of one corner, the transistor access deck and the
model in Icarus, and prints the model's figures. At tt it also replays the
specification's trace for the read-energy saving."""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import access        # noqa: E402
import energy        # noqa: E402
import energy_json   # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PERIOD_NS = 5.0
BITS = 16

# Worst of 256 cells over the nominal cell, held at every corner. The worst
# cell of the retention bench's mismatch run holds 402 us at ff, 1.32 V, 85 C
# (schematic), and the nominal cell of the block runs 567 us there.
WORST_CELL_FACTOR = 1.41

# cells that the access deck uses beyond the listed ones
KIT_CELLS = ["sg13g2_buf_8", "sg13g2_inv_1", "sg13g2_lgcp_1"]
KIT_NETLIST = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PARENT_CELLS = ["cells/tg_rowdec.sp", "cells/tg_column.sp"]
CONTROLLER_NETLIST = "build/ctrl/tg_ctrl.sp"

RTL = ["model/tg_model.sv", "tb/tg_ifreg_model.sv", "rtl/tg_ctrl.sv"]
STDCELL_SIM = "build/ctrl/logic/sg13g2_stdcell_sim.v"
STDCELL_UDP = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v"

MODES = {"00": (0, 0), "01": (0, 1), "10": (1, 0)}


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def deck_parameter(text, name):
    """Value of '.param NAME = VALUE' in a deck, with a SPICE suffix."""
    match = re.search(rf"(?im)^\.param\s+{name}\s*=\s*([0-9.eE+-]+)([a-z]*)\s*$", text)
    if not match:
        raise ModelError(f"no .param {name} in the access deck")
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if match[2].lower() not in scale:
        raise ModelError(f".param {name} has an unknown suffix {match[2]}")
    return float(match[1]) * scale[match[2].lower()]


def read_trace(path):
    """Reads of a trace file: '#' comments, then 'ADDR WORD' in hex."""
    reads = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 or not all(re.fullmatch(r"[0-9a-fA-F]+", field) for field in fields):
            raise ModelError(f"{path} line {number}: expected ADDR WORD in hex")
        row, word = int(fields[0], 16), int(fields[1], 16)
        if row >= BITS or word >= 1 << BITS:
            raise ModelError(f"{path} line {number}: address or word out of range")
        reads.append((row, word))
    if not reads:
        raise ModelError(f"{path}: no reads")
    return reads


def read_modes(path):
    """MODE and PCONST pins from a modes file: '#' comments, then exactly 16
    lines 'COLUMN MODE PCONST'."""
    columns = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3 or not fields[0].isdigit() or fields[1] not in MODES or fields[2] not in ("0", "1"):
            raise ModelError(f"{path} line {number}: expected COLUMN MODE PCONST")
        column = int(fields[0])
        if column >= BITS or column in columns:
            raise ModelError(f"{path} line {number}: column {column} out of range or repeated")
        columns[column] = (fields[1], int(fields[2]))
    if len(columns) != BITS:
        raise ModelError(f"{path}: {len(columns)} columns, expected {BITS}")
    mode = pconst = 0
    for column, (bits, pin) in columns.items():
        high, low = MODES[bits]
        mode |= (high << 1 | low) << (2 * column)
        pconst |= pin << column
    return mode, pconst


# ----------------------------------------------------------------------------
# Model equations on the block results
# ----------------------------------------------------------------------------

def effective_current(volts, amps, top, bottom):
    """Current that discharges a line from top to bottom in the same time as
    the swept current: (top - bottom) / integral of dV / I."""
    order = np.argsort(volts)
    volts, amps = np.asarray(volts)[order], np.asarray(amps)[order]
    if top > volts[-1] + 1e-9 or bottom < volts[0] - 1e-9 or top <= bottom:
        raise ModelError(f"the sweep does not span {bottom:.3f} to {top:.3f} V")
    grid = np.linspace(bottom, top, 201)
    current = np.interp(grid, volts, amps)
    if np.any(current <= 0):
        raise ModelError("the current is not positive over the swing")
    return (top - bottom) / np.trapezoid(1.0 / current, grid)


def decay_time(volts, amps, farads, top, bottom):
    """Time for a node of capacitance farads to leak from top to bottom."""
    return farads * (top - bottom) / effective_current(volts, amps, top, bottom)


def crossing(x, y, level, falling, after=None):
    """First x (after a given x) at which y crosses level in the given
    direction, interpolated."""
    x, y = np.asarray(x), np.asarray(y)
    above = y > level
    index = np.nonzero(above[:-1] & ~above[1:] if falling else ~above[:-1] & above[1:])[0]
    if after is not None:
        index = index[x[index] >= after]
    if index.size == 0:
        raise ModelError(f"no {'fall' if falling else 'rise'} through {level:.3f}")
    i = index[0]
    return x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i])


def saving_pct(tree_pj, every_pj):
    if every_pj <= 0 or tree_pj <= 0:
        raise ModelError("a read energy is not positive")
    return 100.0 * (every_pj - tree_pj) / every_pj


def access_error_pct(model_ns, transistor_ns):
    if transistor_ns <= 0:
        raise ModelError("the transistor access time is not positive")
    return 100.0 * abs(model_ns - transistor_ns) / transistor_ns


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale,
    by name, the scale first; v(node) is named node."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ModelError(f"{path}: no data")
    names = [access.vector_name(name) for name in lines[0].split()]
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise ModelError(f"{path}: not a number") from None
    if table.ndim != 2 or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: ragged or not finite")
    return {name: table[:, index] for index, name in enumerate(names)} | {"scale": table[:, 0]}


def run_spice(folder, name, body):
    """One deck through the corner's header and netlist, one thread."""
    deck = folder / f"{name}.sp"
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    deck.write_text(f"{name} of the model bench\n.include {header}\n.include {netlist}\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|timestep too small", done.stdout + done.stderr):
        raise ModelError(f"ngspice failed on {deck}, see {name}.log")
    return done.stdout


def rail_sources(names, level):
    return "\n".join(f"v_{name} {name} 0 {level}" for name in names)


def dc_blocks(folder, vdd, vret):
    """Read current at V_ret, hold leak of a cell and of the monitor replica,
    the monitor's trip level and the sense inverter's trip point."""
    body = f"""
.param vret = {vret}
vdd    vdd    0  {{vdd}}
vwwl   vwwl   0  {{vwwl}}

* read: sn at V_ret, RWL high, the line swept
xrd    0 vdd 0 0 bl_read vdd 0  tg_cell
vsn_r  xrd.sn   0  {{vret}}
vsnb_r xrd.snb  0  0
vbl    bl_read  0  {{vdd}}

* hold: every port at its idle level, sn swept
xhd    0 0 0 0 vdd vdd 0  tg_cell
vsn_h  xhd.sn   0  {{vdd}}
vsnb_h xhd.snb  0  0

* monitor released, the replica node swept
xmon   0 0 trip vdd vwwl 0  tg_monitor
vrep   xmon.rep 0  {{vdd}}

* sense: precharge-every-read, precharge off, rbl swept
xsen   sense_rbl vdd 0 vdd 0 0 0 0 0 0 0 sense_dout sense_wb vdd 0  tg_colper
vsense sense_rbl 0 {{vdd}}

.control
set wr_vecnames
set wr_singlescale
dc vbl 0 {vdd} 0.01
wrdata dc_read.dat i(vbl)
dc vsn_h 0 {vdd + 0.1} 0.01
wrdata dc_hold.dat i(vsn_h)
dc vrep 0 {vdd + 0.1} 0.005
wrdata dc_monitor.dat i(vrep) v(trip)
dc vsense 0 {vdd} 0.002
wrdata dc_sense.dat v(xsen.srbl)
.endc
"""
    run_spice(folder, "blocks_dc", body)
    read = read_table(folder / "dc_read.dat")
    hold = read_table(folder / "dc_hold.dat")
    monitor = read_table(folder / "dc_monitor.dat")
    sense = read_table(folder / "dc_sense.dat")
    return read, hold, monitor, sense


def ac_blocks(folder, vdd, line_wire, sn_bias, rep_bias):
    """Capacitance of the read line, the storage node and the replica node."""
    rails = " ".join(["0"] * 16)
    body = f""".include {ROOT / "cells/tg_column.sp"}
vdd    vdd    0  {{vdd}}
vwwl   vwwl   0  {{vwwl}}

* column in precharge-every-read between reads, rbl held near its swing
xcol   {rails} {rails} 0 vdd 0 0 0 0 0 0 0 0 0 col_dout col_rbl vdd col_wbl col_wblb vdd 0  tg_column
xw_rbl col_rbl 0 cparasitic c={line_wire}
vbl    col_rbl 0 dc {0.8 * vdd} ac 1

* cell holding a one
xhd    0 0 0 0 vdd vdd 0  tg_cell
vsn    xhd.sn  0 dc {sn_bias} ac 1
vsnb   xhd.snb 0 0

* monitor released
xmon   0 0 trip vdd vwwl 0  tg_monitor
vrep   xmon.rep 0 dc {rep_bias} ac 1

.control
set wr_vecnames
set wr_singlescale
ac lin 1 1meg 1meg
let c_bl = -imag(i(vbl)) / (2 * pi * frequency)
let c_sn = -imag(i(vsn)) / (2 * pi * frequency)
let c_rep = -imag(i(vrep)) / (2 * pi * frequency)
wrdata ac_caps.dat real(c_bl) real(c_sn) real(c_rep)
.endc
"""
    run_spice(folder, "blocks_ac", body)
    lines = [line.split() for line in (folder / "ac_caps.dat").read_text().splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[1]) != 4:
        raise ModelError("ac_caps.dat is not one frequency and three capacitances")
    values = dict(zip(("c_bl", "c_sn", "c_rep"), (float(field) for field in lines[1][1:])))
    for name, value in values.items():
        if not 1e-16 < value < 1e-12:
            raise ModelError(f"{name} of {value:g} F is not a node capacitance")
    return values


def discharge(volts, amps, farads, top, bottom, points=24):
    """Times and levels of a line of capacitance farads that the swept
    current discharges from top to bottom."""
    levels = np.linspace(top, bottom, points)
    times = [0.0] + [decay_time(volts, amps, farads, top, level) for level in levels[1:]]
    return np.array(times), levels


def sense_latch(folder, vdd, fall_times, fall_levels):
    """Delay from the line at V_trip to the latch at 50%, with the line falling
    as the cell current discharges it, and the DOUT clock-to-output through the
    DOUT clock gate, for the three reads that flip the latch. A first wide
    DOUT clock pulse captures the preset, so the second one changes DOUT."""
    start, pch_on, pch_off = 1.2, 0.1, 0.5
    stop = start + fall_times[-1] * 1e9
    clock = stop + 1.5
    fall = " ".join(f"{start + time * 1e9:.4f}n {level:.4f}" for time, level in zip(fall_times, fall_levels))
    body = f""".include {folder / "kit_cells.spice"}
vdd    vdd    0  {{vdd}}
vpch   pch    0  pwl(0 0 {pch_on}n 0 {pch_on + 0.08}n {{vdd}} {pch_off}n {{vdd}} {pch_off + 0.08}n 0)
vpchb  pchb   0  pwl(0 {{vdd}} {pch_on}n {{vdd}} {pch_on + 0.08}n 0 {pch_off}n 0 {pch_off + 0.08}n {{vdd}})
vclk   clk    0  pwl(0 0 0.7n 0 0.78n {{vdd}} 1.5n {{vdd}} 1.58n 0 {clock}n 0 {clock + 0.08}n {{vdd}})
xgd    clk_dout clk vdd vdd 0  sg13g2_lgcp_1
xl_cd  clk_dout 0 cparasitic c=40f
vfall  fall   0  pwl(0 {{vdd}} {fall} {stop + 0.1}n 0)

* precharge-every-read, data 1: rbl falls and q rises
xa     fall vdd pch pchb 0 0 0 clk_dout 0 0 0 dout_a wb_a vdd 0  tg_colper
xl_a   dout_a 0 cparasitic c=20f
xn_a   next_a dout_a vdd 0 sg13g2_inv_1

* predict-constant with PCONST 1, data 0: rblb falls and q falls
xb     0 fall pch pchb vdd 0 vdd clk_dout 0 0 0 dout_b wb_b vdd 0  tg_colper
xl_b   dout_b 0 cparasitic c=20f
xn_b   next_b dout_b vdd 0 sg13g2_inv_1

* predict-constant with PCONST 0, data 1: rbl falls and q rises
xc     fall 0 pch pchb vdd 0 0 clk_dout 0 0 0 dout_c wb_c vdd 0  tg_colper
xl_c   dout_c 0 cparasitic c=20f
xn_c   next_c dout_c vdd 0 sg13g2_inv_1

.option method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
tran 20p {clock + 1.5}n
wrdata sense.dat v(fall) v(xa.q) v(xb.q) v(xc.q) v(clk) v(dout_a) v(dout_b) v(dout_c)
.endc
"""
    run_spice(folder, "blocks_sense", body)
    waves = read_table(folder / "sense.dat")
    return waves, start * 1e-9, clock * 1e-9


def write_and_monitor(folder, vdd):
    """Stored high after a write with the WWL coupling, and the monitor's
    clear, arm and release with its replica level after the release."""
    body = """
vdd    vdd    0  {vdd}
vwwl   vwwl   0  {vwwl}

* write a one: WWL 1.5 ns wide, WBL held to the next clock edge
vwin   win_s  0  pwl(0 0 8.4n 0 8.5n {vdd} 9.9n {vdd} 10n 0)
vdata  data_s 0  pwl(0 0 7.5n 0 7.6n {vdd} 12.4n {vdd} 12.5n 0)
rwin   win_s  win  500
xls    win    wwl  vdd vwwl 0 tg_lvlshift
xcw    wwl    0    cparasitic c=10f
rwbl   data_s wbl  500
xcell  wwl 0 wbl 0 vdd vdd 0  tg_cell

* monitor cleared, armed, then released
vclear clear_s 0 pwl(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0)
varm   arm_s   0 pwl(0 0 40n 0 40.1n {vdd} 59.9n {vdd} 60n 0)
rclear clear_s clear 500
rarm   arm_s   arm   500
xmon   arm clear trip vdd vwwl 0  tg_monitor

.option method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
tran 100p 70n
wrdata write.dat v(xcell.sn) v(trip) v(xmon.rep)
.endc
"""
    run_spice(folder, "blocks_write", body)
    return read_table(folder / "write.dat")


def wordline(folder, vdd):
    """RWL from 50% to 90% of VDD through the row decoder and driver, with the
    wordline loads of the access deck. The cell current of the model is taken
    at full RWL, so this time adds to the line's fall."""
    rows = " ".join(f"rwl{row}" for row in range(16))
    writes = " ".join(f"wwl{row}" for row in range(16))
    loads = "\n".join([f"xl_r{row} rwl{row} 0 cparasitic c=42f" for row in range(16)]
                      + [f"xl_w{row} wwl{row} 0 cparasitic c=37f" for row in range(16)])
    body = f""".include {ROOT / "cells/tg_rowdec.sp"}
vdd    vdd    0  {{vdd}}
vwwl   vwwl   0  {{vwwl}}
ven    rwl_en 0  pwl(0 0 0.5n 0 0.58n {{vdd}})
xdec   0 0 0 0 rwl_en 0 0 0 0 0 {rows} {writes} vdd vwwl 0  tg_rowdec
{loads}

.option method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
tran 20p 2.5n
wrdata wordline.dat v(rwl0) v(rwl_en)
.endc
"""
    run_spice(folder, "blocks_wordline", body)
    waves = read_table(folder / "wordline.dat")
    half = crossing(waves["time"], waves["rwl0"], 0.5 * vdd, falling=False)
    return crossing(waves["time"], waves["rwl0"], 0.9 * vdd, falling=False) - half


def kit_subcircuits(netlist_text):
    """The kit's cells that the access deck needs and the netlist lacks."""
    text = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_NETLIST).read_text()
    parts = []
    for cell in KIT_CELLS:
        if re.search(rf"(?im)^\.subckt\s+{cell}\s", netlist_text):
            continue
        match = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*", text)
        if not match:
            raise ModelError(f"the kit's netlist has no {cell}")
        parts.append(match[0])
    return "\n".join(parts)


def deck_body(deck_text, includes, own_copies):
    """A deck's lines after its title, with the includes given first and its
    own includes that match own_copies, and its .end, dropped. $ROOT becomes
    the project's root, as signoff does for plain decks."""
    body = [f".include {path}" for path in includes]
    for line in deck_text.splitlines()[1:]:
        if re.match(rf"(?i)^\.include\s+{own_copies}", line) or re.match(r"(?i)^\.end\s*$", line):
            continue
        body.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(body)


def transistor_access(folder, deck_text):
    """The access deck at this corner. The netlist holds the listed cells, so
    the deck's own copies are dropped and the parents are included whole."""
    access_folder = folder / "access"
    access_folder.mkdir(exist_ok=True)
    includes = [ROOT / path for path in PARENT_CELLS] + [folder / "kit_cells.spice"]
    run_spice(access_folder, "access", deck_body(deck_text, includes, r"cells/"))
    try:
        timings = access.measure_all(access.read_waveforms(access_folder / "access.dat"),
                                     access.read_schedule(access_folder / "access_reads.txt"))
        report = access.report(timings)
    except access.AccessError as error:
        raise ModelError(f"access run: {error}") from None
    figures = {name: float(value) for name, value in (line.split(" = ") for line in report)}
    if "t_acc_ns" not in figures:
        raise ModelError("access run: a read was wrong, so the run gives no access time")
    return figures


def energy_run(folder, deck_text, controller_text, cpu):
    """The macro's energy deck, with the state logic in Icarus, and the
    controller's own deck at this corner, and energy.py's lines on their
    waveforms. The decks' own copies of the listed cells are dropped, and the
    parents, the controller's netlist and the kit's standard cells are
    included whole. The CPU time of each run goes into cpu."""
    includes = [ROOT / path for path in PARENT_CELLS + [CONTROLLER_NETLIST]]
    includes.append(Path(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_NETLIST))
    energy_folder, controller_folder = folder / "energy", folder / "ctrl_energy"
    start = child_cpu_seconds()
    energy_folder.mkdir(exist_ok=True)
    run_spice(energy_folder, "energy", deck_body(deck_text, includes, r"\.\./(cells|build)/"))
    cpu["energy_macro"] = child_cpu_seconds() - start
    controller_folder.mkdir(exist_ok=True)
    run_spice(controller_folder, "ctrl_energy", deck_body(controller_text, includes, r"\.\./(cells|build)/"))
    cpu["energy_controller"] = child_cpu_seconds() - start - cpu["energy_macro"]
    try:
        waves = energy.read_waveforms(energy_folder / "energy.dat")
        edges, checked = energy.read_cycles(energy_folder / "energy_cycles.txt")
        modes = energy.read_modes(energy_folder / "energy_modes.txt")
        cycles, ends = energy.read_windows(waves, edges, checked)
        controller = energy.controller_run(controller_folder, edges, cycles, ends)
        count, blocks, cases = energy.measure(waves, edges, checked, modes, controller)
        lines = energy.report(count, blocks, cases, energy.estimate(blocks, cases))
    except energy.EnergyError as error:
        raise ModelError(f"energy run: {error}") from None
    (folder / "energy_lines.txt").write_text("\n".join(lines) + "\n")
    return lines


# ----------------------------------------------------------------------------
# Icarus runs
# ----------------------------------------------------------------------------

def build_vvp(folder, top, source):
    sim = ROOT / STDCELL_SIM
    if not sim.exists():
        subprocess.run(["make", "-s", STDCELL_SIM], cwd=ROOT, check=True)
    udp = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), STDCELL_UDP)
    image = folder / f"{top}.vvp"
    files = [str(ROOT / source)] + [str(ROOT / path) for path in RTL] + [str(sim), str(udp)]
    # the benches include tb/tg_tb_common.svh
    command = ["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-s", top, "-o", str(image)] + files
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed on {source}: {done.stderr.strip()[:400]}")
    return image


def run_vvp(image, arguments, log):
    done = subprocess.run(["vvp", "-n", str(image)] + arguments, capture_output=True, text=True)
    Path(log).write_text(done.stdout + done.stderr)
    values = dict(parse_figures(done.stdout))
    if done.returncode != 0 or "FATAL" in done.stdout or "FAIL" in done.stdout:
        raise ModelError(f"the model run failed, see {log}")
    return values


def parse_figures(text):
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (-?[0-9.]+(?:[eE][-+]?\d+)?)\s*", line)
        if match:
            yield match[1], float(match[2])


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def write_parameters(path, parameters):
    lines = [f"# model parameters at {os.environ.get('SIGNOFF_CORNER', 'a corner')}"]
    lines += [f"{name} = {value:.6g}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def block_parameters(folder, vdd):
    deck_text = (ROOT / "benches/access.sp").read_text()
    vret = deck_parameter(deck_text, "vret")
    line_wire = deck_parameter(deck_text, "line_wire")

    read, hold, monitor, sense = dc_blocks(folder, vdd, vret)
    v_trip = crossing(sense["scale"], sense["xsen.srbl"], vdd / 2, falling=True)
    i_read = effective_current(read["scale"], -read["i(vbl)"], vdd, v_trip)

    written = write_and_monitor(folder, vdd)
    v_write = float(np.interp(20e-9, written["time"], written["xcell.sn"]))
    cleared = float(np.interp(34e-9, written["time"], written["trip"]))
    armed = float(np.interp(59e-9, written["time"], written["trip"]))
    rep_start = float(np.interp(69e-9, written["time"], written["xmon.rep"]))
    if cleared < vdd / 2 or armed > vdd / 2:
        raise ModelError("the monitor does not read tripped when cleared and untripped when armed")
    if v_write <= vret:
        raise ModelError(f"the written level {v_write:.3f} V is below V_ret")

    trip_level = crossing(monitor["scale"], monitor["trip"], vdd / 2, falling=True)
    caps = ac_blocks(folder, vdd, line_wire, (v_write + vret) / 2, (rep_start + trip_level) / 2)

    t_fall_ns = caps["c_bl"] * (vdd - v_trip) / i_read * 1e9
    t_wordline = wordline(folder, vdd)
    fall_times, fall_levels = discharge(read["scale"], -read["i(vbl)"], caps["c_bl"], vdd, 0.1 * vdd)
    waves, start, clock = sense_latch(folder, vdd, fall_times, fall_levels)
    time = waves["time"]
    at_trip = crossing(time, waves["fall"], v_trip, falling=True)
    latched = max(crossing(time, waves["xa.q"], vdd / 2, False, after=start),
                  crossing(time, waves["xb.q"], vdd / 2, True, after=start),
                  crossing(time, waves["xc.q"], vdd / 2, False, after=start)) - at_trip
    clock_edge = crossing(time, waves["clk"], vdd / 2, False, after=clock - 0.01e-9)
    changes = []
    for name, falling in (("dout_a", False), ("dout_b", True), ("dout_c", False)):
        try:
            changes.append(crossing(time, waves[name], vdd / 2, falling, after=clock))
        except ModelError:
            pass
    if not changes:
        raise ModelError("DOUT changed at no capture of the sense run")
    t_cq = max(changes) - clock_edge

    t_ret_nominal = decay_time(hold["scale"], -hold["i(vsn_h)"], caps["c_sn"], v_write, vret)
    t_trip = decay_time(monitor["scale"], -monitor["i(vrep)"], caps["c_rep"], rep_start, trip_level)

    return {
        "vret": vret,
        "v_trip": v_trip,
        "c_bl_ff": caps["c_bl"] * 1e15,
        "i_read_ua": i_read * 1e6,
        "t_fall_ns": t_fall_ns,
        "t_wordline_ns": t_wordline * 1e9,
        "t_sense_latch_ns": latched * 1e9,
        "t_cq_block_ns": t_cq * 1e9,
        "v_write": v_write,
        "c_sn_ff": caps["c_sn"] * 1e15,
        "i_leak_pa": caps["c_sn"] * (v_write - vret) / t_ret_nominal * 1e12,
        "retention_nominal_us": t_ret_nominal * 1e6,
        "retention_us": t_ret_nominal / WORST_CELL_FACTOR * 1e6,
        "c_rep_ff": caps["c_rep"] * 1e15,
        "rep_start": rep_start,
        "monitor_trip_level": trip_level,
        "trip_us": t_trip * 1e6,
    }


def model_parameters(blocks, vdd, transistor, energies):
    parameters = {
        "vdd": vdd,
        "v_trip": blocks["v_trip"],
        "c_bl": blocks["c_bl_ff"],
        "i_read": blocks["i_read_ua"],
        "t_wordline": blocks["t_wordline_ns"],
        "t_sense_latch": blocks["t_sense_latch_ns"],
        "t_rwl": transistor["rwl_rise_ns"],
        "t_cq": blocks["t_cq_block_ns"],
        "v_write": blocks["v_write"],
        "v_ret": blocks["vret"],
        "t_ret": blocks["retention_us"],
        "t_trip": blocks["trip_us"],
    }
    parameters.update(energy_json.model_parameters(energies))
    return parameters


def choose_modes(folder, trace_path, energies, modes_path, tree):
    """Modes file of the decision tree on the trace and the energies, or the
    file given."""
    if modes_path:
        return Path(modes_path)
    if not Path(tree).exists():
        raise ModelError(f"{tree} is missing, and no modes file is given")
    energy_file = folder / "energy.json"
    energy_file.write_text(json.dumps(energies, indent=2) + "\n")
    modes = folder / "modes.txt"
    done = subprocess.run([sys.executable, str(tree), str(trace_path), str(energy_file), "--modes", str(modes)],
                          capture_output=True, text=True)
    (folder / "tree.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"{tree} failed, see tree.log")
    return modes


def energy_saving(folder, trace_path, modes_path):
    reads = read_trace(trace_path)
    mode, pconst = read_modes(modes_path)
    replay = folder / "trace_replay.txt"
    replay.write_text("".join(f"{row:x} {word:04x}\n" for row, word in reads))
    image = build_vvp(folder, "tg_model_trace_tb", "tb/tg_model_trace_tb.sv")
    figures = {}
    for name, (mode_pins, pconst_pins) in (("tree", (mode, pconst)), ("every", (0, 0))):
        values = run_vvp(image, [f"+model_params={folder / 'model_params.txt'}", f"+trace={replay}",
                                 f"+mode={mode_pins:08x}", f"+pconst={pconst_pins:04x}"], folder / f"trace_{name}.log")
        if values.get("read_cycles") != len(reads):
            raise ModelError(f"the {name} replay counted {values.get('read_cycles')} reads of {len(reads)}")
        figures[name] = values["read_energy_pj"] / values["read_cycles"]
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--energy", default=os.environ.get("MODEL_ENERGY", ""),
                        help="energy lines of energy.py, or their JSON (default $MODEL_ENERGY)")
    parser.add_argument("--trace", default=os.environ.get("MODEL_TRACE", str(ROOT / "tests/cases/spec_trace.txt")))
    parser.add_argument("--modes", default=os.environ.get("MODEL_MODES", ""),
                        help="modes file (default: written by --tree on the trace)")
    parser.add_argument("--tree", default=os.environ.get("MODEL_TREE", str(ROOT / "scripts/tree.py")))
    options = parser.parse_args(argv[1:])

    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    (folder / "kit_cells.spice").write_text(kit_subcircuits(netlist) + "\n")
    cpu = {"start": child_cpu_seconds()}
    blocks = block_parameters(folder, vdd)
    cpu["blocks"] = child_cpu_seconds()
    transistor = transistor_access(folder, (ROOT / "benches/access.sp").read_text())
    cpu["access"] = child_cpu_seconds()

    # The read energies are judged at tt only, where the macro's energy deck
    # and the controller's own deck run here, so that the model takes them
    # from the same corner.
    energy_lines = []
    if options.energy:
        energies = energy_json.load(options.energy)
    elif corner == "tt":
        energy_lines = energy_run(folder, (ROOT / "benches/energy.sp").read_text(),
                                  (ROOT / "benches/ctrl_energy.sp").read_text(), cpu)
        energies = energy_json.load(folder / "energy_lines.txt")
    else:
        energies = None
    cpu["energy"] = child_cpu_seconds()
    parameters = model_parameters(blocks, vdd, transistor, energies)
    write_parameters(folder / "model_params.txt", parameters)
    (folder / f"model_params_{corner}.txt").write_text((folder / "model_params.txt").read_text())

    image = build_vvp(folder, "tg_model_cal_tb", "tb/tg_model_cal_tb.sv")
    calibration = run_vvp(image, [f"+model_params={folder / 'model_params.txt'}"], folder / "calibration.log")
    cpu["model"] = child_cpu_seconds()

    for name, value in blocks.items():
        print(f"{name} = {value:.4f}")
    for name in ("interval_cycles", "interval_us", "cal_time_us", "cal_cycles", "clear_checks", "arm_checks",
                 "refresh_slots_checked", "worst_row_age_us", "worst_gap_margin_cycles", "retention_failures",
                 "retention_margin_us", "access_failures"):
        if name not in calibration:
            raise ModelError(f"the calibration run printed no {name}")
        print(f"{name} = {calibration[name]:g}")
    print(f"access_ns = {calibration['access_ns']:.4f}")
    print(f"access_transistor_ns = {transistor['t_acc_ns']:.4f}")
    print(f"rwl_rise_ns = {transistor['rwl_rise_ns']:.4f}")
    print(f"dout_cq_transistor_ns = {transistor['dout_cq_ns']:.4f}")
    print(f"access_error_pct = {access_error_pct(calibration['access_ns'], transistor['t_acc_ns']):.2f}")
    print(f"cpu_blocks_s = {cpu['blocks'] - cpu['start']:.1f}")
    print(f"cpu_access_s = {cpu['access'] - cpu['blocks']:.1f}")
    print(f"cpu_energy_s = {cpu['energy'] - cpu['access']:.1f}")
    if "energy_macro" in cpu:
        print(f"cpu_energy_macro_s = {cpu['energy_macro']:.1f}")
        print(f"cpu_energy_controller_s = {cpu['energy_controller']:.1f}")
    print(f"cpu_model_s = {cpu['model'] - cpu['energy']:.1f}")
    for line in energy_lines:
        print(f"energy_{line}")

    if corner == "tt":
        if energies is None:
            raise ModelError("no read energies at tt")
        modes = choose_modes(folder, options.trace, energies, options.modes, options.tree)
        figures = energy_saving(folder, options.trace, modes)
        print(f"read_tree_pj = {figures['tree']:.4f}")
        print(f"read_every_pj = {figures['every']:.4f}")
        print(f"saving_pct = {saving_pct(figures['tree'], figures['every']):.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ModelError, energy_json.EnergyJsonError, OSError, KeyError, subprocess.CalledProcessError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        sys.exit(1)
