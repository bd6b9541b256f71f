# ----------------------------------------------------------------------------
# test_count_swings.py : read-line swing count of the power run
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import count_swings  # noqa: E402

VDD = 1.2
PERIOD = 5e-9
STEP = 0.05e-9
EDGES = 30


# ----------------------------------------------------------------------------
# Synthetic run
# ----------------------------------------------------------------------------
# Edge k (1-based) rises at 2.5 ns + (k - 1) 5 ns. A read at edge k precharges
# both lines until 1 ns after the edge, and the line of the stored value falls
# to 0.1 V by 3 ns after it.

def edge_time(edge):
    return 2.5e-9 + (edge - 1) * PERIOD


def synthetic(reads, data, skip=()):
    time = np.arange(0, edge_time(EDGES) + 1e-9, STEP)
    phase = (time - 2.5e-9) % PERIOD
    clock = np.where((time >= 2.5e-9) & (phase < PERIOD / 2), VDD, 0.0)
    lines = {(column, line): np.full(time.shape, VDD) for column in range(16) for line in ("rbl", "rblb")}
    for edge in reads:
        start = edge_time(edge)
        for column in range(16):
            if (edge, column) in skip:
                continue
            line = "rbl" if (data[edge] >> column) & 1 else "rblb"
            falling = (time > start + 1e-9) & (time < start + PERIOD + 0.45e-9)
            share = np.clip((time - start - 1e-9) / 2e-9, 0, 1)
            lines[column, line] = np.where(falling, VDD - share * (VDD - 0.1), lines[column, line])
    return time, clock, lines


def write_run(folder, time, clock, lines, log):
    names = ["time", "v(clk)"] + [f"v({l}{c})" for c in range(16) for l in ("rbl", "rblb")]
    columns = [time, clock] + [lines[c, l] for c in range(16) for l in ("rbl", "rblb")]
    body = "\n".join(" ".join(f"{value:.6e}" for value in row) for row in np.array(columns).T)
    (folder / count_swings.LINES_FILE).write_text(" ".join(names) + "\n" + body + "\n")
    (folder / count_swings.READS_FILE).write_text(log)


WRITES = "".join(f"write {3 + row} {row}\n" for row in range(16))
READS = list(range(23, 29))
DATA = {edge: (0x5a3c * edge) & 0xffff for edge in READS}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_every_column_swings_once_a_read():
    time, clock, lines = synthetic(READS, DATA)
    counted, total, short = count_swings.count(time, clock, lines, READS, list(range(3, 19)))
    assert counted == len(READS)
    assert total == 16 * len(READS)
    assert short == []


def test_missing_swing_is_found_in_its_read_and_column():
    time, clock, lines = synthetic(READS, DATA, skip={(25, 7)})
    _, total, short = count_swings.count(time, clock, lines, READS, list(range(3, 19)))
    assert short == [(25, 7)]
    assert total == 16 * len(READS) - 1


def test_read_logged_one_edge_late_shows_no_swing():
    # the line falls in the cycle of edge 24, so a read logged at edge 25 finds nothing there
    time, clock, lines = synthetic([24], DATA | {24: 0xffff})
    _, _, short = count_swings.count(time, clock, lines, [25], list(range(3, 19)))
    assert len(short) == 16


def test_line_left_low_from_the_last_read_is_no_swing():
    time, clock, lines = synthetic([23], {23: 0x0001})
    stuck = lines[0, "rbl"].copy()
    stuck[time > edge_time(23)] = 0.1
    lines[0, "rbl"] = stuck
    _, _, short = count_swings.count(time, clock, lines, [24], list(range(3, 19)))
    assert (24, 0) in short


def test_reads_before_the_window_are_not_counted():
    time, clock, lines = synthetic([20, 23], {20: 1, 23: 1})
    counted, _, _ = count_swings.count(time, clock, lines, [20, 23], list(range(3, 19)))
    assert counted == 1


def test_rising_edges_found_at_their_times():
    time, clock, _ = synthetic([], {})
    edges = count_swings.rising_edges(time, clock)
    assert edges[0] == pytest.approx(2.5e-9, abs=STEP)
    assert edges[10] - edges[9] == pytest.approx(PERIOD, abs=STEP)


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

def test_write_inside_the_window_fails():
    time, clock, lines = synthetic(READS, DATA)
    with pytest.raises(count_swings.MeasurementError):
        count_swings.count(time, clock, lines, READS, list(range(8, 24)))


def test_too_few_writes_fail():
    time, clock, lines = synthetic(READS, DATA)
    with pytest.raises(count_swings.MeasurementError):
        count_swings.count(time, clock, lines, READS, list(range(3, 10)))


def test_no_read_in_window_fails():
    time, clock, lines = synthetic(READS, DATA)
    with pytest.raises(count_swings.MeasurementError):
        count_swings.count(time, clock, lines, [5, 6], list(range(3, 19)))


def test_main_passes_a_clean_run(tmp_path, capsys):
    time, clock, lines = synthetic(READS, DATA)
    log = WRITES + "".join(f"read {edge} {edge % 16}\n" for edge in READS) + "slot 29\n"
    write_run(tmp_path, time, clock, lines, log)
    assert count_swings.main(["count_swings.py", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert f"reads_counted = {len(READS)}" in out
    assert "swings_per_read = 16.000" in out


def test_main_fails_on_a_missing_swing(tmp_path):
    time, clock, lines = synthetic(READS, DATA, skip={(24, 3)})
    log = WRITES + "".join(f"read {edge} 0\n" for edge in READS)
    write_run(tmp_path, time, clock, lines, log)
    assert count_swings.main(["count_swings.py", str(tmp_path)]) == 1


def test_missing_files_fail(tmp_path):
    assert count_swings.main(["count_swings.py", str(tmp_path)]) == 1


def test_garbled_waveform_fails(tmp_path):
    time, clock, lines = synthetic(READS, DATA)
    write_run(tmp_path, time, clock, lines, WRITES)
    path = tmp_path / count_swings.LINES_FILE
    text = path.read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    path.write_text("\n".join(text))
    assert count_swings.main(["count_swings.py", str(tmp_path)]) == 1


def test_missing_column_fails(tmp_path):
    time, clock, lines = synthetic(READS, DATA)
    write_run(tmp_path, time, clock, lines, WRITES)
    path = tmp_path / count_swings.LINES_FILE
    text = path.read_text().splitlines()
    text[0] = text[0].replace("v(rblb9)", "v(other9)")
    path.write_text("\n".join(text))
    assert count_swings.main(["count_swings.py", str(tmp_path)]) == 1


def test_garbled_log_fails(tmp_path):
    time, clock, lines = synthetic(READS, DATA)
    write_run(tmp_path, time, clock, lines, WRITES + "read twenty 3\n")
    assert count_swings.main(["count_swings.py", str(tmp_path)]) == 1
