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
CYCLES = 5
RWL_DELAY = 1.6e-9
PCH_DELAY = 1.2e-9
ENABLES = ("xcol.xper.en_rbl_b", "xcol.xper.en_rblb_b", "xcol.xper.en_rbl", "xcol.xper.en_rblb")


# ----------------------------------------------------------------------------
# Synthetic run
# ----------------------------------------------------------------------------

def ramp(time, start, low, high):
    """A level that moves from low to high over EDGE, starting at start."""
    return low + (high - low) * np.clip((time - start) / EDGE, 0.0, 1.0)


def pulse(time, start, stop):
    return ramp(time, start, 0.0, VDD) - ramp(time, stop, 0.0, VDD)


def run(access_of_cycle, flip_late=None, dout_wrong=None, line_low=None, dout_delay=(0.4e-9, 0.4e-9),
        enable_at=(0.6e-9, 0.9e-9), hit_glitch=None):
    """Waveforms of a bench with a read of data 1 in cycle 1, of data 0 in
    cycle 2, whose latch output flips the given time after RWL at 50%, and a
    correctly predicted read of data 0 in cycle 3. en_rbl_b starts to rise
    enable_at[0] after edge 1 and en_rblb_b to fall enable_at[1] after
    edge 2; the other enables stay put."""
    time = np.arange(0.0, (CYCLES + 0.5) * PERIOD, STEP)
    edges = [PERIOD * k for k in range(CYCLES + 1)]
    waves = {"time": time, "vdd": np.full_like(time, VDD)}
    waves["clk"] = sum(pulse(time, edge, edge + PERIOD / 2) for edge in edges)
    waves["pch"] = sum(pulse(time, edge + PCH_DELAY, edge + PCH_DELAY + 0.4e-9) for edge in edges)

    # RWL 50% falls EDGE / 2 after the ramp starts
    for row, cycle in (("rwl3", 1), ("rwl12", 2), ("rwl5", 3)):
        start = edges[cycle] + RWL_DELAY - EDGE / 2
        waves[row] = pulse(time, start, edges[cycle + 1])

    q = np.zeros_like(time)
    rise = edges[1] + RWL_DELAY + access_of_cycle[1] - EDGE / 2
    fall = edges[2] + RWL_DELAY + access_of_cycle[2] - EDGE / 2
    if flip_late is not None:
        rise = edges[2] + 0.5e-9
    q = ramp(time, rise, 0.0, VDD) - ramp(time, fall, 0.0, VDD)
    if hit_glitch:
        q = q + pulse(time, edges[3] + 2.5e-9, edges[3] + 3.0e-9)
    waves["xcol.xper.q"] = q

    waves[ENABLES[0]] = ramp(time, edges[1] + enable_at[0], 0.0, VDD)
    waves[ENABLES[1]] = ramp(time, edges[2] + enable_at[1], VDD, 0.0)
    waves[ENABLES[2]] = np.full_like(time, VDD)
    waves[ENABLES[3]] = np.zeros_like(time)

    dout = ramp(time, edges[2] + dout_delay[0], 0.0, VDD) - ramp(time, edges[3] + dout_delay[1], 0.0, VDD)
    if dout_wrong:
        dout = ramp(time, edges[2] + dout_delay[0], 0.0, VDD)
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
hit   3      rwl5   rbl        xcol.xper.q   none  0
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
# Wrong reads, counted and left out of the timing
# ----------------------------------------------------------------------------

def measure(tmp_path, waves, schedule=SCHEDULE):
    write_run(tmp_path, waves, schedule)
    return access.measure_all(access.read_waveforms(tmp_path / "access.dat"),
                              access.read_schedule(tmp_path / "access_reads.txt"))


def wrong(timings):
    return [timing.name for timing in timings if timing.error]


def test_right_reads_count_no_error(tmp_path):
    write_run(tmp_path, run({1: 2.0e-9, 2: 1.5e-9}))
    assert figures(tmp_path)["read_errors"] == "0"


def test_read_that_never_flips_is_wrong(tmp_path):
    timings = measure(tmp_path, run({1: 2.0e-9, 2: 1.5e-9}, flip_late=True))
    assert wrong(timings) == ["one"]
    assert "never flipped" in timings[0].error
    values = figures(tmp_path)
    assert values["read_errors"] == "1"
    assert float(values["t_acc_zero_ns"]) == pytest.approx(1.5, abs=0.01)
    assert "t_acc_one_ns" not in values

    # the worst access is not defined while a read is wrong
    assert "t_acc_ns" not in values


def test_flip_after_the_capturing_edge_is_wrong(tmp_path):
    timings = measure(tmp_path, run({1: 3.6e-9, 2: 1.5e-9}))
    assert wrong(timings) == ["one"]
    assert "never flipped" in timings[0].error


def test_swapped_edge_is_wrong(tmp_path):
    swapped = SCHEDULE.replace("rise  1", "fall  1").replace("fall  0", "rise  0")
    with pytest.raises(access.AccessError):
        measure(tmp_path, run({1: 2.0e-9, 2: 1.5e-9}), swapped)


def test_wrong_dout_is_wrong(tmp_path):
    timings = measure(tmp_path, run({1: 2.0e-9, 2: 1.5e-9}, dout_wrong=True))
    # DOUT stays high from the read of 1 on, so the hit of 0 is wrong too
    assert wrong(timings) == ["zero", "hit"]
    assert "DOUT" in timings[1].error


def test_line_not_precharged_is_wrong(tmp_path):
    timings = measure(tmp_path, run({1: 2.0e-9, 2: 1.5e-9}, line_low=True))
    assert wrong(timings) == ["one"]
    assert "not precharged" in timings[0].error


def test_hit_that_moves_is_wrong(tmp_path):
    timings = measure(tmp_path, run({1: 2.0e-9, 2: 1.5e-9}, hit_glitch=True))
    assert wrong(timings) == ["hit"]
    assert "moved" in timings[2].error


def test_every_read_wrong_fails(tmp_path):
    write_run(tmp_path, run({1: 3.6e-9, 2: 3.6e-9}))
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "t_acc_ns" not in result.stdout


# ----------------------------------------------------------------------------
# Enable margin
# ----------------------------------------------------------------------------

def test_enable_margin_is_settling_to_pch(tmp_path):
    write_run(tmp_path, run({1: 2.0e-9, 2: 1.5e-9}, enable_at=(0.6e-9, 0.3e-9)))
    # pch at 50% is PCH_DELAY after CLK at 50%; the enable ramp enters the
    # band 0.9 EDGE after it starts
    margin = PCH_DELAY - 0.6e-9 - 0.9 * EDGE + EDGE / 2
    assert float(figures(tmp_path)["enable_margin_ns"]) == pytest.approx(margin * 1e9, abs=0.005)


@pytest.mark.parametrize("enable_at", [(0.6e-9, 1.0e-9), (1.0e-9, 0.6e-9)])
def test_enable_margin_takes_the_worst_in_both_orders(tmp_path, enable_at):
    write_run(tmp_path, run({1: 2.0e-9, 2: 1.5e-9}, enable_at=enable_at))
    margin = PCH_DELAY - 1.0e-9 - 0.9 * EDGE + EDGE / 2
    assert float(figures(tmp_path)["enable_margin_ns"]) == pytest.approx(margin * 1e9, abs=0.005)


def test_enable_settling_after_pch_gives_a_negative_margin(tmp_path):
    write_run(tmp_path, run({1: 2.0e-9, 2: 1.5e-9}, enable_at=(1.5e-9, 0.3e-9)))
    margin = PCH_DELAY - 1.5e-9 - 0.9 * EDGE + EDGE / 2
    assert float(figures(tmp_path)["enable_margin_ns"]) == pytest.approx(margin * 1e9, abs=0.005)
    assert margin < 0


def test_enable_off_its_rail_fails(tmp_path):
    waves = run({1: 2.0e-9, 2: 1.5e-9})
    waves["xcol.xper.en_rbl"] = np.full_like(waves["time"], VDD / 2)
    with pytest.raises(access.AccessError, match="off its rail"):
        measure(tmp_path, waves)


def test_enables_that_never_move_fail(tmp_path):
    waves = run({1: 2.0e-9, 2: 1.5e-9})
    waves["xcol.xper.en_rbl_b"] = np.zeros_like(waves["time"])
    waves["xcol.xper.en_rblb_b"] = np.zeros_like(waves["time"])
    write_run(tmp_path, waves)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "enable" in result.stderr


def test_missing_enable_fails(tmp_path):
    waves = run({1: 2.0e-9, 2: 1.5e-9})
    del waves["xcol.xper.en_rblb"]
    with pytest.raises(access.AccessError, match="en_rblb is missing"):
        measure(tmp_path, waves)


# ----------------------------------------------------------------------------
# Runs that must fail
# ----------------------------------------------------------------------------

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


def test_dout_after_the_falling_edge_is_wrong(tmp_path):
    timings = measure(tmp_path, run({1: 2.0e-9, 2: 1.5e-9}, dout_delay=(2.6e-9, 0.4e-9)))
    assert wrong(timings) == ["one"]
    assert "DOUT" in timings[0].error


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
