# ----------------------------------------------------------------------------
# test_model_bench.py : tests of the model bench's equations and inputs
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_bench  # noqa: E402


# ----------------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------------

def test_effective_current_of_a_constant_current():
    volts = np.linspace(0.0, 1.2, 61)
    assert model_bench.effective_current(volts, np.full(61, 20e-6), 1.2, 0.6) == pytest.approx(20e-6, rel=1e-6)


def test_effective_current_is_the_harmonic_mean():
    # I = k V gives (top - bottom) / (ln(top / bottom) / k)
    volts = np.linspace(0.0, 1.2, 1201)
    amps = 30e-6 * volts
    expected = (1.2 - 0.6) / (np.log(1.2 / 0.6) / 30e-6)
    assert model_bench.effective_current(volts, amps, 1.2, 0.6) == pytest.approx(expected, rel=1e-3)


def test_effective_current_out_of_sweep_or_negative_fails():
    volts = np.linspace(0.0, 1.0, 11)
    with pytest.raises(model_bench.ModelError):
        model_bench.effective_current(volts, np.ones(11), 1.2, 0.6)
    with pytest.raises(model_bench.ModelError):
        model_bench.effective_current(volts, -np.ones(11), 1.0, 0.5)


def test_decay_time_known_answer():
    # 10 fF leaking 1 pA over 0.44 V takes 4.4 ms
    volts = np.linspace(0.0, 1.3, 131)
    assert model_bench.decay_time(volts, np.full(131, 1e-12), 10e-15, 1.14, 0.70) == pytest.approx(4.4e-3, rel=1e-6)


def test_discharge_ends_at_the_decay_time():
    volts = np.linspace(0.0, 1.2, 121)
    times, levels = model_bench.discharge(volts, np.full(121, 10e-6), 20e-15, 1.2, 0.12)
    assert levels[0] == 1.2 and levels[-1] == pytest.approx(0.12)
    assert times[-1] == pytest.approx(20e-15 * 1.08 / 10e-6, rel=1e-6)
    assert np.all(np.diff(times) > 0)


def test_crossing_direction_and_start():
    x = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert model_bench.crossing(x, y, 0.5, falling=False) == pytest.approx(0.5)
    assert model_bench.crossing(x, y, 0.5, falling=True) == pytest.approx(1.5)
    assert model_bench.crossing(x, y, 0.5, falling=False, after=1.0) == pytest.approx(2.5)
    with pytest.raises(model_bench.ModelError):
        model_bench.crossing(x, y, 2.0, falling=False)


def test_access_error_both_ways():
    assert model_bench.access_error_pct(2.2, 2.0) == pytest.approx(10.0)
    assert model_bench.access_error_pct(1.8, 2.0) == pytest.approx(10.0)
    assert model_bench.access_error_pct(4.0, 2.0) == pytest.approx(100.0)
    with pytest.raises(model_bench.ModelError):
        model_bench.access_error_pct(1.0, 0.0)


def test_saving_sign_and_scale():
    assert model_bench.saving_pct(3.0, 4.0) == pytest.approx(25.0)
    assert model_bench.saving_pct(4.0, 3.0) == pytest.approx(-100.0 / 3.0)
    with pytest.raises(model_bench.ModelError):
        model_bench.saving_pct(0.0, 4.0)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_deck_parameter():
    text = "title\n.param vret = 0.70\n.param line_wire = 10f\n"
    assert model_bench.deck_parameter(text, "vret") == pytest.approx(0.70)
    assert model_bench.deck_parameter(text, "line_wire") == pytest.approx(10e-15)
    with pytest.raises(model_bench.ModelError):
        model_bench.deck_parameter(text, "vdd")
    with pytest.raises(model_bench.ModelError):
        model_bench.deck_parameter(".param vret = 0.7q\n", "vret")


def test_trace(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("# trace\n# ADDR WORD\n3 a5c3\nf 0001\n\n0 FFFF\n")
    assert model_bench.read_trace(path) == [(3, 0xA5C3), (15, 1), (0, 0xFFFF)]


@pytest.mark.parametrize("text", ["# only a comment\n", "3 a5c3 7\n", "3 zz\n", "10 0000\n", "3 1ffff\n"])
def test_garbled_trace_fails(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(model_bench.ModelError):
        model_bench.read_trace(path)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(OSError):
        model_bench.read_trace(tmp_path / "none.txt")


def modes_text(rows):
    return "# column mode pconst\n" + "".join(f"{column} {mode} {pin}\n" for column, mode, pin in rows)


def test_modes_to_pins(tmp_path):
    rows = [(column, "00", 0) for column in range(16)]
    rows[0] = (0, "01", 1)
    rows[1] = (1, "10", 0)
    rows[15] = (15, "01", 0)
    path = tmp_path / "modes.txt"
    path.write_text(modes_text(rows))
    mode, pconst = model_bench.read_modes(path)
    # column 0 is 01, column 1 is 10, column 15 is 01
    assert mode == 0b01 | 0b10 << 2 | 0b01 << 30
    assert pconst == 0x0001


@pytest.mark.parametrize("change", ["drop", "repeat", "eleven", "pin", "column"])
def test_garbled_modes_fail(tmp_path, change):
    rows = [(column, "10", 1) for column in range(16)]
    if change == "drop":
        rows = rows[:15]
    elif change == "repeat":
        rows[15] = (14, "10", 1)
    elif change == "eleven":
        rows[3] = (3, "11", 1)
    elif change == "pin":
        rows[3] = (3, "01", 2)
    else:
        rows[15] = (16, "01", 0)
    path = tmp_path / "modes.txt"
    path.write_text(modes_text(rows))
    with pytest.raises(model_bench.ModelError):
        model_bench.read_modes(path)


def test_wrdata_table(tmp_path):
    path = tmp_path / "dc.dat"
    path.write_text(" v-sweep  i(vbl)\n 0.0 1e-6\n 0.5 2e-6\n")
    table = model_bench.read_table(path)
    assert list(table["scale"]) == [0.0, 0.5]
    assert table["i(vbl)"][1] == 2e-6
    path.write_text(" v-sweep  i(vbl)\n 0.0 1e-6\n 0.5 nan\n")
    with pytest.raises(model_bench.ModelError):
        model_bench.read_table(path)
    path.write_text(" v-sweep  i(vbl)\n")
    with pytest.raises(model_bench.ModelError):
        model_bench.read_table(path)


def test_figures_of_a_run():
    text = "interval_cycles = 50000\nFAIL x\naccess_ns = 1.0460\nread_energy_pj = 1.5e+03\n"
    assert dict(model_bench.parse_figures(text)) == {"interval_cycles": 50000.0, "access_ns": 1.046,
                                                      "read_energy_pj": 1500.0}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_failed_simulation_fails(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(model_bench.ModelError):
        model_bench.run_spice(tmp_path, "broken", "x1 a b no_such_cell\n.op\n")
    output = model_bench.run_spice(tmp_path, "divider", "v1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.op\n")
    assert "5.000000e-01" in output


def synthetic_runs(monkeypatch, edit=None):
    """run_spice stubbed by the energy tests' synthetic macro and controller runs."""
    import test_energy

    waves, ctrl, edges = test_energy.split_run()

    def fake(folder, name, body):
        if name == "energy":
            test_energy.write_run(folder, waves, edges)
        else:
            folder.rmdir()
            test_energy.write_controller_run(folder, ctrl, edges)
            if edit:
                edit(folder)
        return ""

    monkeypatch.setattr(model_bench, "run_spice", fake)


def test_energy_takes_the_controller_from_its_own_run(tmp_path, monkeypatch):
    synthetic_runs(monkeypatch)
    cpu = {}
    lines = model_bench.energy_run(tmp_path, "energy\n.end\n", "controller\n.end\n", cpu)
    figures = dict(line.split(" = ") for line in lines)
    assert float(figures["controller_pj"]) == pytest.approx(1.2, rel=0.01)
    assert float(figures["clock_pins_pj"]) == pytest.approx(0.0144, rel=0.01)
    assert set(cpu) == {"energy_macro", "energy_controller"}
    assert (tmp_path / "energy_lines.txt").read_text().splitlines() == lines


def test_energy_with_a_controller_run_of_other_requests_fails(tmp_path, monkeypatch):
    def swap(folder):
        path = folder / "energy_cycles.txt"
        path.write_text(re.sub(r"edge 9 at 42.535 read .*", "edge 9 at 42.535 idle", path.read_text()))

    synthetic_runs(monkeypatch, swap)
    with pytest.raises(model_bench.ModelError, match="differs from the energy run at edge 9"):
        model_bench.energy_run(tmp_path, "energy\n.end\n", "controller\n.end\n", {})


# ----------------------------------------------------------------------------
# Transistor access run
# ----------------------------------------------------------------------------

def access_report(monkeypatch, lines):
    monkeypatch.setattr(model_bench, "run_spice", lambda folder, name, body: "")
    monkeypatch.setattr(model_bench.access, "read_waveforms", lambda path: {})
    monkeypatch.setattr(model_bench.access, "read_schedule", lambda path: [])
    monkeypatch.setattr(model_bench.access, "measure_all", lambda waves, reads: [])
    monkeypatch.setattr(model_bench.access, "report", lambda timings: lines)


def test_transistor_access_with_every_read_right(monkeypatch, tmp_path):
    access_report(monkeypatch, ["t_acc_ns = 1.5", "read_errors = 0", "enable_margin_ns = 0.14"])
    figures = model_bench.transistor_access(tmp_path, "")
    assert figures["t_acc_ns"] == 1.5 and figures["read_errors"] == 0


def test_transistor_access_with_a_wrong_read_fails(monkeypatch, tmp_path):
    access_report(monkeypatch, ["read_errors = 2", "enable_margin_ns = -0.3"])
    with pytest.raises(model_bench.ModelError, match="wrong"):
        model_bench.transistor_access(tmp_path, "")
