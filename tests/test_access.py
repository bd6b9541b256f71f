# ----------------------------------------------------------------------------
# test_access.py : tests of the read access measurement
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import access  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "access.py"

VDD = 1.08
PERIOD = 5e-9
STEP = 10e-12
EDGE = 60e-12
CYCLES = 4
RWL_DELAY = 1.6e-9
PCH_DELAY = 1.2e-9


# ----------------------------------------------------------------------------
# Synthetic run
# ----------------------------------------------------------------------------

def ramp(time, start, low, high):
    """A level that moves from low to high over EDGE, starting at start."""
    return low + (high - low) * np.clip((time - start) / EDGE, 0.0, 1.0)


def pulse(time, start, stop):
    return ramp(time, start, 0.0, VDD) - ramp(time, stop, 0.0, VDD)


def run(access_of_cycle, flip_late=None, dout_wrong=None, line_low=None, dout_delay=(0.4e-9, 0.4e-9)):
    """Waveforms of a bench with a read of data 1 in cycle 1 and of data 0 in
    cycle 2, whose latch output flips the given time after RWL at 50%."""
    time = np.arange(0.0, (CYCLES + 0.5) * PERIOD, STEP)
    edges = [PERIOD * k for k in range(CYCLES + 1)]
    waves = {"time": time, "vdd": np.full_like(time, VDD)}
    waves["clk"] = sum(pulse(time, edge, edge + PERIOD / 2) for edge in edges)
    waves["pch"] = sum(pulse(time, edge + PCH_DELAY, edge + PCH_DELAY + 0.4e-9) for edge in edges)

    # RWL 50% falls EDGE / 2 after the ramp starts
    for row, cycle in (("rwl3", 1), ("rwl12", 2)):
        start = edges[cycle] + RWL_DELAY - EDGE / 2
        waves[row] = pulse(time, start, edges[cycle + 1])

    q = np.zeros_like(time)
    rise = edges[1] + RWL_DELAY + access_of_cycle[1] - EDGE / 2
    fall = edges[2] + RWL_DELAY + access_of_cycle[2] - EDGE / 2
    if flip_late is not None:
        rise = edges[2] + 0.5e-9
    q = ramp(time, rise, 0.0, VDD) - ramp(time, fall, 0.0, VDD)
    waves["xcol.xper.q"] = q

    dout = ramp(time, edges[2] + dout_delay[0], 0.0, VDD) - ramp(time, edges[3] + dout_delay[1], 0.0, VDD)
    if dout_wrong:
        dout = np.zeros_like(time)
    waves["dout"] = dout

    rbl = np.full_like(time, VDD)
    rblb = np.full_like(time, VDD)
    if line_low:
        rbl[time < edges[2]] = 0.5
    waves["rbl"] = rbl
    waves["rblb"] = rblb
    return waves


SCHEDULE = """name  cycle  rwl    line       node          edge  data
one   1      rwl3   rbl        xcol.xper.q   rise  1
zero  2      rwl12  rblb       xcol.xper.q   fall  0
"""


def write_run(folder, waves, schedule=SCHEDULE):
    names = list(waves)
    table = np.column_stack([waves[name] for name in names])
    header = " ".join("time" if name == "time" else f"v({name})" for name in names)
    lines = [header] + [" ".join(f"{value:.6e}" for value in row) for row in table]
    (folder / "access.dat").write_text("\n".join(lines) + "\n")
    (folder / "access_reads.txt").write_text(schedule)


def figures(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return dict(line.split(" = ") for line in result.stdout.splitlines())


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_access_time_is_rwl_to_latch(tmp_path):
    write_run(tmp_path, run({1: 2.0e-9, 2: 1.5e-9}))
    values = figures(tmp_path)
    assert float(values["t_acc_one_ns"]) == pytest.approx(2.0, abs=0.01)
    assert float(values["t_acc_zero_ns"]) == pytest.approx(1.5, abs=0.01)

    # times after an edge are taken from CLK at 50%, EDGE / 2 into its ramp
    assert float(values["rwl_rise_ns"]) == pytest.approx((RWL_DELAY - EDGE / 2) * 1e9, abs=0.005)
    assert float(values["eval_window_ns"]) == pytest.approx((PERIOD - RWL_DELAY + EDGE / 2) * 1e9, abs=0.005)
    assert float(values["pch_start_ns"]) == pytest.approx(PCH_DELAY * 1e9, abs=0.005)


@pytest.mark.parametrize("first, second", [(2.6e-9, 1.1e-9), (1.1e-9, 2.6e-9)])
def test_worst_read_is_taken_in_either_order(tmp_path, first, second):
    write_run(tmp_path, run({1: first, 2: second}))
    assert float(figures(tmp_path)["t_acc_ns"]) == pytest.approx(2.6, abs=0.01)


# ----------------------------------------------------------------------------
# Reads that must fail
# ----------------------------------------------------------------------------

def measure(tmp_path, waves, schedule=SCHEDULE):
    write_run(tmp_path, waves, schedule)
    return access.measure_all(access.read_waveforms(tmp_path / "access.dat"),
                              access.read_schedule(tmp_path / "access_reads.txt"))


def test_read_that_never_flips_fails(tmp_path):
    with pytest.raises(access.AccessError, match="never flipped"):
        measure(tmp_path, run({1: 2.0e-9, 2: 1.5e-9}, flip_late=True))


def test_flip_after_the_capturing_edge_fails(tmp_path):
    with pytest.raises(access.AccessError, match="never flipped"):
        measure(tmp_path, run({1: 3.6e-9, 2: 1.5e-9}))


def test_swapped_edge_fails(tmp_path):
    swapped = SCHEDULE.replace("rise  1", "fall  1").replace("fall  0", "rise  0")
    with pytest.raises(access.AccessError):
        measure(tmp_path, run({1: 2.0e-9, 2: 1.5e-9}), swapped)


def test_wrong_dout_fails(tmp_path):
    with pytest.raises(access.AccessError, match="DOUT"):
        measure(tmp_path, run({1: 2.0e-9, 2: 1.5e-9}, dout_wrong=True))


def test_line_not_precharged_fails(tmp_path):
    with pytest.raises(access.AccessError, match="not precharged"):
        measure(tmp_path, run({1: 2.0e-9, 2: 1.5e-9}, line_low=True))


def test_missing_waveform_fails(tmp_path):
    waves = run({1: 2.0e-9, 2: 1.5e-9})
    del waves["rwl12"]
    with pytest.raises(access.AccessError, match="rwl12"):
        measure(tmp_path, waves)


def test_garbled_waveform_file_fails(tmp_path):
    write_run(tmp_path, run({1: 2.0e-9, 2: 1.5e-9}))
    text = (tmp_path / "access.dat").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "access.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(access.AccessError, match="not a number"):
        access.read_waveforms(tmp_path / "access.dat")


def test_garbled_schedule_fails(tmp_path):
    with pytest.raises(access.AccessError):
        measure(tmp_path, run({1: 2.0e-9, 2: 1.5e-9}), SCHEDULE.replace("rise", "up"))


def test_missing_files_exit_non_zero(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "t_acc_ns" not in result.stdout


# ----------------------------------------------------------------------------
# DOUT clock-to-output
# ----------------------------------------------------------------------------

def test_dout_cq_is_edge_to_dout(tmp_path):
    write_run(tmp_path, run({1: 2.0e-9, 2: 1.5e-9}))
    # clock and DOUT ramps alike, DOUT starting 0.4 ns after the clock
    assert float(figures(tmp_path)["dout_cq_ns"]) == pytest.approx(0.40, abs=0.01)


@pytest.mark.parametrize("delays", [(0.6e-9, 1.2e-9), (1.2e-9, 0.6e-9)])
def test_dout_cq_takes_the_worst_in_both_orders(tmp_path, delays):
    write_run(tmp_path, run({1: 2.0e-9, 2: 1.5e-9}, dout_delay=delays))
    assert float(figures(tmp_path)["dout_cq_ns"]) == pytest.approx(1.20, abs=0.01)


def test_dout_after_the_falling_edge_fails(tmp_path):
    with pytest.raises(access.AccessError, match="DOUT"):
        measure(tmp_path, run({1: 2.0e-9, 2: 1.5e-9}, dout_delay=(2.6e-9, 0.4e-9)))


# ----------------------------------------------------------------------------
# Flat names of an extracted column
# ----------------------------------------------------------------------------

def test_flat_latch_name_of_an_extracted_column_is_read(tmp_path):
    waves = run({1: 2.0e-9, 2: 1.5e-9})
    waves["xcol.xper_q"] = waves.pop("xcol.xper.q")
    write_run(tmp_path, waves)
    assert float(figures(tmp_path)["t_acc_ns"]) == pytest.approx(2.0, abs=0.01)


def test_latch_missing_under_both_names_fails(tmp_path):
    waves = run({1: 2.0e-9, 2: 1.5e-9})
    waves["xcol.xper_qb"] = waves.pop("xcol.xper.q")
    with pytest.raises(access.AccessError, match="xcol.xper.q is missing"):
        measure(tmp_path, waves)
