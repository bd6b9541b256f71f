# ----------------------------------------------------------------------------
# test_energy.py : tests of the read energy measurement
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import energy  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "energy.py"

VDD = 1.2
VWWL = 3.3
PERIOD = 5e-9
FIRST_EDGE = 2.5e-9
STEP = 20e-12
EDGE = 60e-12
PCH_START = 0.5e-9
PCH_END = 1.0e-9

# 1 and 2 START, slots at 3 and 12; read cycles start at 7, 8, 9, 14 and 15
KINDS = ["start", "start", "slot", "write", "write"] + ["read"] * 6 + ["slot"] + ["read"] * 4 + ["idle"]
READ_CYCLES = [7, 8, 9, 14, 15]
SEQUENCE = "0000100110101111"

# (mode0, mode1, pconst) of the groups of four columns
GROUPS = [(0, 0, 0), (1, 0, 0), (1, 0, 1), (0, 1, 0)]

# column energy in J: a read with no swing and DOUT held, one swing, one DOUT change
NO_SWING = 10e-15
SWING = 30e-15
DOUT_CHANGE = 5e-15
PRECHARGE = 40e-15

SHARED = {"vdd_timing": 0.8e-12, "vdd_clock": 0.26e-12, "vdd_rowdec": 0.05e-12, "vdd_ctrl": 1.2e-12,
          "vdd_monitor": 0.02e-12, "vwwl_rowdec": 3e-15, "vwwl_monitor": 10e-15}

# energy spent at a slot or a write, which a read cycle must not take
OTHER = 5e-12


# ----------------------------------------------------------------------------
# Synthetic run
# ----------------------------------------------------------------------------

def ramp(time, start, low, high):
    return low + (high - low) * np.clip((time - start) / EDGE, 0.0, 1.0)


def pulse(time, start, stop, high=VDD):
    return ramp(time, start, 0.0, high) - ramp(time, stop, 0.0, high)


def word(row):
    return sum(int(SEQUENCE[(row + 4 * column) % 16]) << column for column in range(16))


def schedule():
    """Edges as (number, kind, row, data); reads go through rows 0, 1, 2 and on."""
    edges, reads = [], 0
    for number, kind in enumerate(KINDS, 1):
        row = data = -1
        if kind in ("read", "write"):
            row = reads % 16 if kind == "read" else number % 16
            data = word(row)
            reads += kind == "read"
        edges.append((number, kind, row, data))
    return edges


def column_energy(column, data, previous):
    """Energy of a column in a read, split into the part spent in the
    evaluation and the part spent in the next precharge."""
    mode0, mode1, pconst = GROUPS[column // 4]
    bit, last = data >> column & 1, previous >> column & 1
    if mode0 == mode1:
        return PRECHARGE, DOUT_CHANGE * (bit != last)
    predicted = pconst if mode0 else last
    return NO_SWING, SWING * (bit != predicted) + DOUT_CHANGE * (bit != last)


def edge_time(number):
    return FIRST_EDGE + (number - 1) * PERIOD


def add_charge(current, time, start, energy, volts, width=0.3e-9):
    """A current pulse that draws energy from a source at volts."""
    current -= pulse(time, start, start + width, energy / volts / width)


def run(controller=None, sign=1.0):
    """Waveforms and logs of a bench whose blocks draw known energies in each cycle."""
    edges = schedule()
    time = np.arange(0.0, edge_time(len(edges)) + 3e-9, STEP)
    waves = {"time": time}
    waves["v(clk)"] = sum(pulse(time, edge_time(n), edge_time(n) + PERIOD / 2) for n, *_ in edges)
    waves["v(pch)"] = sum(pulse(time, edge_time(n) + PCH_START, edge_time(n) + PCH_END) for n, *_ in edges)
    sources = [f"vdd_col{column}" for column in range(16)] + list(SHARED)
    currents = {source: np.zeros_like(time) for source in sources}
    volts = {source: VWWL if source.startswith("vwwl") else VDD for source in sources}

    data = {n: d for n, kind, _, d in edges if kind == "read"}
    for n, kind, _, _ in edges:
        middle = edge_time(n) + 2.0e-9
        if kind != "read" or n - 1 not in data:
            for source in sources:
                add_charge(currents[source], time, middle, OTHER, volts[source])
            continue
        for column in range(16):
            evaluation, recharge = column_energy(column, data[n], data[n - 1])
            add_charge(currents[f"vdd_col{column}"], time, middle, evaluation, VDD)
            # the recharge falls in the next precharge pulse, after the next edge
            add_charge(currents[f"vdd_col{column}"], time, edge_time(n + 1) + PCH_START + 0.1e-9, recharge, VDD)
        for source, value in SHARED.items():
            if source == "vdd_ctrl" and controller:
                value = controller[n]
            add_charge(currents[source], time, middle, value, volts[source])

    for source in sources:
        waves[f"v({source})"] = np.full_like(time, volts[source])
    for source in sources:
        waves[f"i({source})"] = sign * currents[source]
    return waves, edges


def write_run(folder, waves, edges, dout=None, done=True, modes=None):
    names = list(waves)
    table = np.column_stack([waves[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.7e}" for value in row) for row in table]
    (folder / "energy.dat").write_text("\n".join(lines) + "\n")

    log = []
    for number, kind, row, data in edges:
        at = f"edge {number} at {(edge_time(number) + 35e-12) * 1e9:.3f}"
        log.append(f"{at} {kind} row {row} data {data:04x}" if row >= 0 else f"{at} {kind}")
        if number - 1 >= 1 and edges[number - 2][1] == "read":
            got = (dout or {}).get(number - 1, f"{edges[number - 2][3]:04x}")
            log.append(f"dout edge {number - 1} expect {edges[number - 2][3]:04x} got {got}")
    if done:
        log.append("done")
    (folder / "energy_cycles.txt").write_text("\n".join(log) + "\n")

    if modes is None:
        modes = ["column mode0 mode1 pconst"] + [f"{c} {' '.join(map(str, GROUPS[c // 4]))}" for c in range(16)]
    (folder / "energy_modes.txt").write_text("\n".join(modes) + "\n")


def figures(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def fails(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    assert result.returncode != 0, result.stdout
    assert "energy.py:" in result.stderr
    return result.stderr


def expected_case(group, case):
    """Mean energy of one column over the read cycles of one case."""
    data = {n: d for n, kind, _, d in schedule() if kind == "read"}
    values = []
    for k in READ_CYCLES:
        for column in range(16):
            mode0, mode1, pconst = GROUPS[column // 4]
            key = energy.classify((mode1, mode0), pconst, data[k] >> column & 1, data[k - 1] >> column & 1)
            if key == (group, case):
                values.append(sum(column_energy(column, data[k], data[k - 1])))
    return np.mean(values)


def expected_columns():
    """Mean over the read cycles of the sixteen columns' energy."""
    data = {n: d for n, kind, _, d in schedule() if kind == "read"}
    return np.mean([sum(sum(column_energy(c, data[k], data[k - 1])) for c in range(16)) for k in READ_CYCLES])


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_block_energies_of_a_read_cycle(tmp_path):
    write_run(tmp_path, *run())
    values = figures(tmp_path)
    assert values["read_cycles"] == len(READ_CYCLES)
    assert values["timing_pj"] == pytest.approx(0.8, rel=0.01)
    assert values["clock_pj"] == pytest.approx(0.26, rel=0.01)
    assert values["controller_pj"] == pytest.approx(1.2, rel=0.01)
    assert values["rowdec_pj"] == pytest.approx(0.05, rel=0.01)
    assert values["monitor_pj"] == pytest.approx(0.02, rel=0.01)
    assert values["vwwl_pj"] == pytest.approx(0.013, rel=0.01)
    assert values["columns_pj"] == pytest.approx(expected_columns() * 1e12, rel=0.01)
    shared = sum(SHARED.values())
    assert values["read_pj"] == pytest.approx((shared + expected_columns()) * 1e12, rel=0.01)


def test_column_energy_by_mode_and_case(tmp_path):
    write_run(tmp_path, *run())
    values = figures(tmp_path)
    for group in ("constant0", "constant1", "previous"):
        for case in ("hit", "miss"):
            assert values[f"col_{group}_{case}_pj"] == pytest.approx(expected_case(group, case) * 1e12, rel=0.01)
    assert values["col_previous_hit_pj"] == pytest.approx(NO_SWING * 1e12, rel=0.01)
    assert values["col_previous_miss_pj"] == pytest.approx((NO_SWING + SWING + DOUT_CHANGE) * 1e12, rel=0.01)
    assert values["col_precharge_same_pj"] == pytest.approx(PRECHARGE * 1e12, rel=0.01)
    assert values["col_precharge_change_pj"] == pytest.approx((PRECHARGE + DOUT_CHANGE) * 1e12, rel=0.01)


def test_trace_estimate(tmp_path):
    write_run(tmp_path, *run())
    values = figures(tmp_path)
    overhead = sum(SHARED.values()) + 16 * NO_SWING + 4.4 * DOUT_CHANGE
    precharge = overhead + 16 * SWING
    tree = overhead + 4.4 * SWING
    assert values["swing_pj"] == pytest.approx(SWING * 1e12, rel=0.01)
    assert values["col_noswing_pj"] == pytest.approx(NO_SWING * 1e12, rel=0.01)
    assert values["dout_change_pj"] == pytest.approx(DOUT_CHANGE * 1e12, rel=0.01)
    assert values["swing_previous_pj"] == pytest.approx((SWING + DOUT_CHANGE) * 1e12, rel=0.01)
    assert values["overhead_pj"] == pytest.approx(overhead * 1e12, rel=0.01)
    assert values["tree_swings"] == pytest.approx(4.4)
    assert values["trace_precharge_pj"] == pytest.approx(precharge * 1e12, rel=0.01)
    assert values["trace_tree_pj"] == pytest.approx(tree * 1e12, rel=0.01)
    assert values["saving_pct"] == pytest.approx(100 * (precharge - tree) / precharge, abs=0.05)


def test_trace_estimate_by_mode(tmp_path):
    write_run(tmp_path, *run())
    values = figures(tmp_path)
    shared = sum(SHARED.values())
    precharge = 8 * (PRECHARGE + 0.05 * DOUT_CHANGE) + 8 * (PRECHARGE + 0.5 * DOUT_CHANGE)
    previous = NO_SWING + 0.05 * (SWING + DOUT_CHANGE)
    constant = NO_SWING + 0.5 * SWING + 0.5 * DOUT_CHANGE
    tree = 8 * previous + 8 * constant
    assert values["trace_precharge_by_mode_pj"] == pytest.approx((shared + precharge) * 1e12, rel=0.01)
    assert values["trace_tree_by_mode_pj"] == pytest.approx((shared + tree) * 1e12, rel=0.01)
    assert values["saving_by_mode_pct"] == pytest.approx(100 * (precharge - tree) / (shared + precharge), abs=0.05)


@pytest.mark.parametrize("first, second", [(0.9e-12, 1.5e-12), (1.5e-12, 0.9e-12)])
def test_mean_over_unequal_cycles_in_either_order(tmp_path, first, second):
    controller = {k: first if k < 12 else second for k in range(1, len(KINDS) + 1)}
    write_run(tmp_path, *run(controller))
    expected = (3 * controller[7] + 2 * controller[14]) / 5
    assert figures(tmp_path)["controller_pj"] == pytest.approx(expected * 1e12, rel=0.01)


def test_supply_current_sign(tmp_path):
    write_run(tmp_path, *run(sign=-1.0))
    assert figures(tmp_path)["timing_pj"] == pytest.approx(-0.8, rel=0.01)


def test_branch_names_are_read(tmp_path):
    waves, edges = run()
    renamed = {name.replace("i(", "").replace(")", "#branch") if name.startswith("i(") else name: value
               for name, value in waves.items()}
    write_run(tmp_path, renamed, edges)
    assert figures(tmp_path)["clock_pj"] == pytest.approx(0.26, rel=0.01)


def test_classify_cases():
    assert energy.classify((0, 0), 0, 1, 1) == ("precharge", "same")
    assert energy.classify((1, 1), 0, 1, 0) == ("precharge", "change")
    assert energy.classify((0, 1), 1, 0, 0) == ("constant1", "miss")
    assert energy.classify((0, 1), 0, 0, 1) == ("constant0", "hit")
    assert energy.classify((1, 0), 0, 1, 0) == ("previous", "miss")
    assert energy.classify((1, 0), 1, 1, 1) == ("previous", "hit")


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["energy.dat", "energy_cycles.txt", "energy_modes.txt"])
def test_missing_file(tmp_path, name):
    write_run(tmp_path, *run())
    (tmp_path / name).unlink()
    fails(tmp_path)


def test_no_folder(tmp_path):
    fails(tmp_path / "absent")


def test_garbled_waveform(tmp_path):
    write_run(tmp_path, *run())
    path = tmp_path / "energy.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "q", 1)
    path.write_text("\n".join(lines) + "\n")
    assert "not a number" in fails(tmp_path)


def test_missing_supply(tmp_path):
    waves, edges = run()
    del waves["i(vdd_ctrl)"]
    write_run(tmp_path, waves, edges)
    assert "i(vdd_ctrl)" in fails(tmp_path)


def test_garbled_log(tmp_path):
    write_run(tmp_path, *run())
    path = tmp_path / "energy_cycles.txt"
    path.write_text(path.read_text().replace("read row 3", "read rwo 3"))
    assert "not a driver line" in fails(tmp_path)


def test_unfinished_log(tmp_path):
    write_run(tmp_path, *run(), done=False)
    assert "never finished" in fails(tmp_path)


def test_wrong_dout(tmp_path):
    write_run(tmp_path, *run(), dout={8: "ffff"})
    assert "DOUT" in fails(tmp_path)


def test_garbled_modes(tmp_path):
    modes = ["column mode0 mode1 pconst"] + [f"{c} 0 0 0" for c in range(15)] + ["15 0 2 0"]
    write_run(tmp_path, *run(), modes=modes)
    fails(tmp_path)


def test_log_off_the_clock(tmp_path):
    write_run(tmp_path, *run())
    path = tmp_path / "energy_cycles.txt"
    path.write_text(path.read_text().replace("edge 8 at 37.535", "edge 8 at 38.535"))
    assert "no CLK edge" in fails(tmp_path)


def test_too_few_read_cycles(tmp_path):
    waves, edges = run()
    edges = [(n, "idle", -1, -1) if n in (8, 9, 14, 15) else (n, kind, row, data) for n, kind, row, data in edges]
    write_run(tmp_path, waves, edges)
    assert "read cycles" in fails(tmp_path)


def test_no_predict_constant_column(tmp_path):
    modes = ["column mode0 mode1 pconst"] + [f"{c} 0 {1 if c >= 8 else 0} 0" for c in range(16)]
    write_run(tmp_path, *run(), modes=modes)
    assert "predict-constant" in fails(tmp_path)


# ----------------------------------------------------------------------------
# Controller from its own run
# ----------------------------------------------------------------------------

# buffers that stand in for the controller's outputs, and the clock pins' charge
STAND_IN = 0.3e-12
PIN_CHARGE = 12e-15


def split_run(controller=None, pins=PIN_CHARGE):
    """An energy run with the state logic in Icarus, and the controller's own
    run, which draws the controller's energy of each cycle and charges its
    clock pins at each rising edge (returned at each falling edge)."""
    waves, edges = run(controller)
    ctrl = {"time": waves["time"], "v(clk)": waves["v(clk)"]}
    ctrl["v(vdd_ctrl)"], ctrl["i(vdd_ctrl)"] = waves.pop("v(vdd_ctrl)"), waves.pop("i(vdd_ctrl)")
    waves["v(vdd_ctrl_out)"] = np.full_like(waves["time"], VDD)
    waves["i(vdd_ctrl_out)"] = np.zeros_like(waves["time"])
    for n, *_ in edges:
        add_charge(waves["i(vdd_ctrl_out)"], waves["time"], edge_time(n) + 2.0e-9, STAND_IN, VDD)
    ctrl["v(vdd_clock)"] = np.full_like(waves["time"], VDD)
    ctrl["i(vdd_clock)"] = np.zeros_like(waves["time"])
    ctrl["i(vclk_ctrl)"] = np.zeros_like(waves["time"])
    for n, *_ in edges:
        ctrl["i(vclk_ctrl)"] -= pulse(waves["time"], edge_time(n), edge_time(n) + 0.1e-9, pins / 0.1e-9)
        ctrl["i(vclk_ctrl)"] += pulse(waves["time"], edge_time(n) + 2.5e-9, edge_time(n) + 2.6e-9, pins / 0.1e-9)
    # an ammeter's current is positive into the pins
    ctrl["i(vclk_ctrl)"] *= -1
    return waves, ctrl, edges


def write_controller_run(folder, ctrl, edges, done=True):
    folder.mkdir()
    names = list(ctrl)
    table = np.column_stack([ctrl[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.7e}" for value in row) for row in table]
    (folder / "ctrl_energy.dat").write_text("\n".join(lines) + "\n")
    log = []
    for number, kind, row, data in edges:
        at = f"edge {number} at {(edge_time(number) + 35e-12) * 1e9:.3f}"
        log.append(f"{at} {kind} row {row} data {data:04x}" if row >= 0 else f"{at} {kind}")
    if done:
        log.append("done")
    (folder / "energy_cycles.txt").write_text("\n".join(log) + "\n")


def split_figures(tmp_path, *options, controller=None, edit=None):
    waves, ctrl, edges = split_run(controller)
    (tmp_path / "macro").mkdir()
    write_run(tmp_path / "macro", waves, edges)
    write_controller_run(tmp_path / "ctrl", ctrl, edges)
    if edit:
        edit(tmp_path / "ctrl")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "macro"), str(tmp_path / "ctrl"), *options],
                            capture_output=True, text=True)
    return result


def parsed(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_controller_from_its_own_run(tmp_path):
    values = parsed(split_figures(tmp_path))
    assert values["controller_pj"] == pytest.approx(1.2, rel=0.01)
    assert values["clock_pins_pj"] == pytest.approx(PIN_CHARGE * VDD * 1e12, rel=0.01)
    assert values["clock_pj"] == pytest.approx(0.26 + PIN_CHARGE * VDD * 1e12, rel=0.01)
    assert values["ctrl_buffers_pj"] == pytest.approx(STAND_IN * 1e12, rel=0.01)
    shared = sum(SHARED.values()) + PIN_CHARGE * VDD
    assert values["read_pj"] == pytest.approx((shared + expected_columns()) * 1e12, rel=0.01)


@pytest.mark.parametrize("first, second", [(0.4e-12, 0.7e-12), (0.7e-12, 0.4e-12)])
def test_controller_of_unequal_cycles_in_either_order(tmp_path, first, second):
    controller = {k: first if k < 12 else second for k in range(1, len(KINDS) + 1)}
    values = parsed(split_figures(tmp_path, "--controller", controller=controller))
    assert values["read_cycles"] == len(READ_CYCLES)
    assert values["controller_pj"] == pytest.approx((3 * first + 2 * second) / 5 * 1e12, rel=0.01)
    assert values["clock_pins_pj"] == pytest.approx(PIN_CHARGE * VDD * 1e12, rel=0.01)
    assert "controller_macro_pj" not in values


def test_controller_of_a_transistor_macro_run(tmp_path):
    waves, edges = run()
    ctrl = split_run()[1]
    write_run(tmp_path, waves, edges)
    write_controller_run(tmp_path / "ctrl", ctrl, edges)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), str(tmp_path / "ctrl"), "--controller"],
                            capture_output=True, text=True)
    values = parsed(result)
    assert values["controller_macro_pj"] == pytest.approx(1.2, rel=0.01)


def test_controller_given_twice_fails(tmp_path):
    waves, edges = run()
    write_run(tmp_path, waves, edges)
    write_controller_run(tmp_path / "ctrl", split_run()[1], edges)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), str(tmp_path / "ctrl")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "given too" in result.stderr


def test_energy_run_without_a_controller_fails(tmp_path):
    waves, _, edges = split_run()
    write_run(tmp_path, waves, edges)
    assert "no run of the controller" in fails(tmp_path)


def test_controller_run_of_other_requests_fails(tmp_path):
    def swap(folder):
        path = folder / "energy_cycles.txt"
        path.write_text(path.read_text().replace("edge 9 at 42.535 read", "edge 9 at 42.535 write"))
    result = split_figures(tmp_path, edit=swap)
    assert result.returncode != 0 and "differs" in result.stderr


def test_controller_run_off_the_clock_fails(tmp_path):
    def shift(folder):
        path = folder / "energy_cycles.txt"
        path.write_text(path.read_text().replace("edge 8 at 37.535", "edge 8 at 38.535"))
    result = split_figures(tmp_path, edit=shift)
    assert result.returncode != 0 and "off the energy run's clock" in result.stderr


def test_controller_run_that_checks_dout_fails(tmp_path):
    def check(folder):
        path = folder / "energy_cycles.txt"
        path.write_text(path.read_text().replace("done", "dout edge 8 expect 0000 got 0000\ndone"))
    result = split_figures(tmp_path, edit=check)
    assert result.returncode != 0


def test_short_controller_run_fails(tmp_path):
    def cut(folder):
        path = folder / "ctrl_energy.dat"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    result = split_figures(tmp_path, edit=cut)
    assert result.returncode != 0 and "ends before" in result.stderr


def test_controller_run_without_the_ammeter_fails(tmp_path):
    def drop(folder):
        path = folder / "ctrl_energy.dat"
        lines = path.read_text().splitlines()
        names = lines[0].split()
        index = names.index("i(vclk_ctrl)")
        rows = [" ".join(word for position, word in enumerate(line.split()) if position != index) for line in lines]
        path.write_text("\n".join(rows) + "\n")
    result = split_figures(tmp_path, edit=drop)
    assert result.returncode != 0 and "i(vclk_ctrl)" in result.stderr


# ----------------------------------------------------------------------------
# Deck generator
# ----------------------------------------------------------------------------

def test_every_instance_of_the_deck_has_a_supply_of_its_own():
    import gen_energy_bench

    joined = []
    for line in gen_energy_bench.deck().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    instances = [line.split("$")[0].split() for line in joined if line.lower().startswith("x")]
    assert any(words[0] == "xifreg" for words in instances)
    shared = [words[0] for words in instances if {"vdd", "vwwl"} & set(words[1:])]
    assert shared == []
    stand_ins = [words for words in instances if words[0].startswith("xcb_")]
    assert len(stand_ins) == 34 and all(words[-3] == "vdd_ctrl_out" for words in stand_ins)
    assert not any(words[0] == "xctrl" for words in instances)


def test_controller_deck_measures_the_controller_and_its_clock_pins():
    import gen_ctrl_energy_bench

    joined = []
    for line in gen_ctrl_energy_bench.deck().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    words = {line.split()[0]: line.split("$")[0].split() for line in joined if line and line[0] in "xv"}
    assert words["xctrl"][1] == "clk_ctrl" and words["xctrl"][-3:] == ["vdd_ctrl", "vss", "tg_ctrl"]
    assert words["vclk_ctrl"][1:] == ["clk_core", "clk_ctrl", "0"]
    assert words["xckp2"][1] == "clk_core" and words["xckp2"][3] == "vdd_clock"
    users = [name for name, line in words.items() if "clk_ctrl" in line[1:]]
    assert sorted(users) == ["vclk_ctrl", "xctrl"]
    loads = ["xifreg", "xmonitor"] + [name for name in words if name.startswith("xtiming_")]
    for load in loads:
        assert "vdd_ctrl" not in words[load] and "vdd_clock" not in words[load]
    assert words["xifreg"][1] == "clk_core" and "vdd_load" in words["xifreg"]
    assert sorted(name for name in loads if "clk_core" in words[name]) == \
        sorted(["xifreg", "xtiming_gcp", "xtiming_gcn", "xtiming_r1p", "xtiming_r1n"])


def test_controller_deck_fails_on_a_clock_pin_that_it_cannot_copy(tmp_path, monkeypatch):
    import gen_ctrl_energy_bench

    timing = tmp_path / "tg_timing.sp"
    timing.write_text(".subckt tg_timing clk rd_en vdd vss\nxbad clk rd_en vdd vss sg13g2_inv_1\n.ends\n")
    monkeypatch.setattr(gen_ctrl_energy_bench, "TIMING", timing)
    with pytest.raises(gen_ctrl_energy_bench.GenerationError):
        gen_ctrl_energy_bench.deck()
