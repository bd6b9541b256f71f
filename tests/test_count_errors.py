# ----------------------------------------------------------------------------
# test_count_errors.py : tests of the function-run error count
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import count_errors  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "count_errors.py"


def log(got_of_row=None, done=True):
    got_of_row = got_of_row or {}
    lines = [f"read {row} expect 5555 got {got_of_row.get(row, '5555')}" for row in range(16)]
    lines += [f"read {row} expect a6e1 got a6e1" for row in range(16)]
    if done:
        lines.append("done slots 6 held_refresh_writes 1")
    return "\n".join(lines) + "\n"


def test_clean_run_has_no_errors():
    assert count_errors.count(log()) == (0, 6, 1)


def test_one_wrong_bit_counts_one():
    assert count_errors.count(log({3: "5554"}))[0] == 1


def test_inverted_word_counts_sixteen():
    # a swapped true and complement line reads every bit inverted
    assert count_errors.count(log({7: "aaaa"}))[0] == 16


def test_unknown_digit_counts_four():
    assert count_errors.count(log({0: "55x5"}))[0] == 4


def test_errors_add_over_rows():
    assert count_errors.count(log({1: "5554", 2: "d555"}))[0] == 2


def test_missing_done_fails():
    with pytest.raises(count_errors.RunError):
        count_errors.count(log(done=False))


def test_short_run_fails():
    text = "\n".join(log().splitlines()[:20] + ["done slots 2 held_refresh_writes 0"])
    with pytest.raises(count_errors.RunError):
        count_errors.count(text)


def test_garbled_line_fails():
    with pytest.raises(count_errors.RunError):
        count_errors.count(log().replace("read 4 expect 5555", "read 4 expekt 5555"))


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "reads.txt")], capture_output=True, text=True)
    assert result.returncode != 0 and "errors =" not in result.stdout


def test_prints_figure(tmp_path):
    (tmp_path / "reads.txt").write_text(log({5: "5557"}))
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "reads.txt")], capture_output=True, text=True)
    assert result.returncode == 0 and "errors = 1" in result.stdout
