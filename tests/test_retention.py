# ----------------------------------------------------------------------------
# test_retention.py : tests of the retention measurement script
# ----------------------------------------------------------------------------

import importlib.util
import pathlib
import subprocess
import sys

import numpy as np
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "scripts" / "retention.py"
specification = importlib.util.spec_from_file_location("retention", SCRIPT)
retention = importlib.util.module_from_spec(specification)
specification.loader.exec_module(retention)

VDD = 1.2
VWWL = 3.3
VRET = 0.7
WRITE_END = 52e-9
RELEASE = 50e-9


# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------

def pulse(time, start, stop, high, edge=0.1e-9):
    return np.interp(time, [0, start, start + edge, stop - edge, stop, time[-1]], [0, 0, high, high, 0, 0])


def decay(time, crossing_delay, write_end=WRITE_END, written=VDD):
    """Stored-high node written to `written`, falling linearly through VRET at write_end + crossing_delay."""
    slope = (written - VRET) / crossing_delay
    return np.where(time < write_end, written, written - slope * (time - write_end))


def waveforms(node_delays, trip_delay=30e-6, trip_after_clear=VDD, trip_after_arm=0.0):
    time = np.unique(np.concatenate([np.linspace(0, 60e-9, 601), np.linspace(60e-9, 200e-6, 2001)]))
    trip = np.where(time < 28e-9, trip_after_clear, trip_after_arm)
    if trip_delay is not None:
        ramp = np.clip((time - RELEASE - trip_delay) / 1e-6 + 0.5, 0, 1)
        trip = trip + ramp * (VDD - trip)
    columns = {
        "time": time,
        "arm": pulse(time, 30e-9, RELEASE + 0.05e-9, VDD),
        "clear": pulse(time, 5e-9, 25e-9, VDD),
        "trip": trip,
        "vdd": np.full_like(time, VDD),
        "vret_level": np.full_like(time, VRET),
        "vwwl": np.full_like(time, VWWL),
        "wwl0": pulse(time, 50e-9, WRITE_END + 0.05e-9, VWWL),
    }
    for index, delay in enumerate(node_delays):
        columns[f"xr0c{index}." + ("sn" if index % 2 == 0 else "snb")] = decay(time, delay)
    return columns


def two_rows(row1_delay, row1_written=VDD, row1_high=VWWL):
    """Row 0 as above with one node of 50 us, and row 1 written 5 ns later with one node."""
    columns = waveforms([50e-6])
    time = columns["time"]
    row1_end = WRITE_END + 5e-9
    columns["wwl1"] = pulse(time, 55e-9, row1_end + 0.05e-9, row1_high)
    columns["xr1c0.snb"] = decay(time, row1_delay, write_end=row1_end, written=row1_written)
    return columns


def write(folder, columns, names=None):
    names = names or list(columns)
    header = "time " + " ".join(names)
    table = np.column_stack([columns["time"]] + [columns[name] for name in names])
    np.savetxt(folder / retention.DATA_FILE, table, header=header, comments="", fmt="%.9e")
    return folder


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_answer(tmp_path):
    result = retention.measure(retention.read_waveforms(write(tmp_path, waveforms([80e-6, 50e-6]))
                                                        / retention.DATA_FILE))
    assert result["worst_us"] == pytest.approx(50.0, rel=1e-3)
    assert result["trip_us"] == pytest.approx(30.0, rel=1e-3)
    assert result["trip_ratio"] == pytest.approx(0.6, rel=2e-3)
    assert result["worst_node"] == "xr0c1.snb"


@pytest.mark.parametrize("delays, node", [([40e-6, 90e-6], "xr0c0.sn"), ([90e-6, 40e-6], "xr0c1.snb")])
def test_worst_in_both_orders(tmp_path, delays, node):
    result = retention.measure(retention.read_waveforms(write(tmp_path, waveforms(delays)) / retention.DATA_FILE))
    assert result["worst_us"] == pytest.approx(40.0, rel=1e-3)
    assert result["worst_node"] == node


def test_each_row_from_its_own_write(tmp_path):
    # 50 us after row 0's write against 49.996 us after row 1's, 5 ns later
    result = retention.measure(retention.read_waveforms(write(tmp_path, two_rows(49.996e-6)) / retention.DATA_FILE))
    assert result["worst_us"] == pytest.approx(49.996, abs=1e-4)
    assert result["worst_node"] == "xr1c0.snb"


@pytest.mark.parametrize("row1_written, level, node", [(0.9, 0.9, "xr1c0.snb"), (1.3, VDD, "xr0c0.sn")])
def test_weakest_written_node_in_both_orders(tmp_path, row1_written, level, node):
    result = retention.measure(retention.read_waveforms(write(tmp_path, two_rows(80e-6, row1_written))
                                                        / retention.DATA_FILE))
    # 2 ns after the write the linear decay has moved the level by under 0.1 mV
    assert result["written_v"] == pytest.approx(level, abs=1e-3)
    assert result["weakest_node"] == node


@pytest.mark.parametrize("row1_high, level", [(2.4, 2.4), (3.6, VWWL)])
def test_lowest_wordline_high_in_both_orders(tmp_path, row1_high, level):
    result = retention.measure(retention.read_waveforms(write(tmp_path, two_rows(80e-6, row1_high=row1_high))
                                                        / retention.DATA_FILE))
    assert result["wwl_high_v"] == pytest.approx(level, rel=1e-3)


def test_rising_edge_only():
    time = np.linspace(0, 10, 11)
    values = np.array([0, 0, 1, 1, 0, 0, 0, 1, 1, 1, 1], dtype=float)
    assert retention.crossing(time, values, 0.5, rising=True, after=2.0) == pytest.approx(6.5)
    assert retention.crossing(time, values, 0.5, rising=False) == pytest.approx(3.5)


def controller(folder, text="    localparam int unsigned CAP_CYCLES = 6000;\n"):
    path = folder / "tg_ctrl.sv"
    path.write_text("module tg_ctrl;\n" + text + "endmodule\n")
    return path


def test_main_prints_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(retention, "CONTROLLER", controller(tmp_path))
    assert retention.main([str(write(tmp_path, waveforms([80e-6, 50e-6])))]) == 0
    printed = capsys.readouterr().out
    assert "worst_us = 50" in printed
    assert "trip_ratio = 0.6" in printed
    # 6000 cycles of 5 ns are 30 us against the worst cell's 50 us
    assert "cap_ratio = 0.6\n" in printed
    assert "written_v = 1.19998\n" in printed
    assert "wwl_high_v = 3.3\n" in printed


def test_cap_read_from_the_controller(tmp_path):
    assert retention.cap_cycles(controller(tmp_path, "  localparam int unsigned CAP_CYCLES = 60000;\n")) == 60000


def test_project_controller_states_its_cap():
    assert retention.cap_cycles() > 0


@pytest.mark.parametrize("text", ["", "localparam int unsigned CAP_CYCLES = 0;\n",
                                  "localparam int unsigned CAP_CYCLES = 100;\nlocalparam int unsigned CAP_CYCLES = 200;\n",
                                  "// localparam int unsigned CAP_CYCLES = 100;\n"])
def test_cap_missing_twice_or_zero_fails(tmp_path, text):
    with pytest.raises(retention.MeasurementError):
        retention.cap_cycles(controller(tmp_path, text))


def test_missing_controller_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(retention, "CONTROLLER", tmp_path / "absent.sv")
    assert retention.main([str(write(tmp_path, waveforms([80e-6, 50e-6])))]) == 1


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    completed = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert completed.returncode != 0
    assert "missing" in completed.stderr


def test_garbled_file_fails(tmp_path):
    write(tmp_path, waveforms([80e-6, 50e-6]))
    path = tmp_path / retention.DATA_FILE
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert retention.main([str(tmp_path)]) == 1


def test_truncated_row_fails(tmp_path):
    write(tmp_path, waveforms([80e-6, 50e-6]))
    path = tmp_path / retention.DATA_FILE
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:-2])
    path.write_text("\n".join(lines) + "\n")
    assert retention.main([str(tmp_path)]) == 1


def test_node_still_above_vret_at_the_stop_is_not_the_worst(tmp_path):
    result = retention.measure(retention.read_waveforms(write(tmp_path, waveforms([80e-6, 500e-6]))
                                                        / retention.DATA_FILE))
    assert result["worst_us"] == pytest.approx(80.0, rel=1e-3)
    assert result["worst_node"] == "xr0c0.sn"


def test_no_node_that_crosses_fails(tmp_path):
    write(tmp_path, waveforms([400e-6, 500e-6]))
    assert retention.main([str(tmp_path)]) == 1


def test_trip_that_never_rises_fails(tmp_path):
    write(tmp_path, waveforms([80e-6, 50e-6], trip_delay=None))
    assert retention.main([str(tmp_path)]) == 1


def test_trip_low_after_clear_fails(tmp_path):
    write(tmp_path, waveforms([80e-6, 50e-6], trip_after_clear=0.0))
    assert retention.main([str(tmp_path)]) == 1


def test_trip_high_after_arm_fails(tmp_path):
    write(tmp_path, waveforms([80e-6, 50e-6], trip_after_arm=VDD))
    assert retention.main([str(tmp_path)]) == 1


def test_no_stored_nodes_fails(tmp_path):
    columns = waveforms([80e-6])
    names = [name for name in columns if name != "time" and not name.endswith(".sn")]
    write(tmp_path, columns, names)
    assert retention.main([str(tmp_path)]) == 1


def test_row_without_its_wordline_fails(tmp_path):
    columns = two_rows(80e-6)
    write(tmp_path, columns, [name for name in columns if name not in ("time", "wwl1")])
    assert retention.main([str(tmp_path)]) == 1


def test_row_never_written_fails(tmp_path):
    columns = two_rows(80e-6, row1_high=0.0)
    write(tmp_path, columns)
    assert retention.main([str(tmp_path)]) == 1


def test_node_name_outside_the_array_fails():
    with pytest.raises(retention.MeasurementError):
        retention.row_of("xmon.rep")
