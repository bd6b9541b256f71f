# ----------------------------------------------------------------------------
# test_cpu_account.py : CPU count of a command and its descendants
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import cpu_account  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "cpu_account.py"

# A grandchild that its parent never waits for burns BURN seconds of CPU.
BURN = 0.8
ORPHAN = f"""
import os, time
if os.fork() == 0:
    start = time.process_time()
    while time.process_time() - start < {BURN}:
        pass
    os._exit(0)
os._exit(0)
"""


def account(tmp_path, command, logs=None):
    out = tmp_path / "cpu.txt"
    arguments = [sys.executable, str(SCRIPT), "--out", str(out)]
    if logs is not None:
        arguments += ["--logs", str(logs)]
    done = subprocess.run(arguments + ["--"] + command, capture_output=True, text=True)
    return done.returncode, out.read_text().strip()


def test_orphaned_grandchild_is_counted(tmp_path):
    status, text = account(tmp_path, [sys.executable, "-c", ORPHAN])
    assert status == 0
    assert BURN * 0.9 < float(text) < BURN * 1.6


def test_exit_status_passes_through(tmp_path):
    status, text = account(tmp_path, [sys.executable, "-c", "import sys; sys.exit(3)"])
    assert status == 3
    assert float(text) < 1.0


def test_logs_below_the_count_pass(tmp_path):
    (tmp_path / "runs" / "a").mkdir(parents=True)
    (tmp_path / "runs" / "a" / "run.log").write_text("Total analysis time (seconds) = 0.1\n")
    (tmp_path / "runs" / "flow.log").write_text("no simulator here\n")
    status, text = account(tmp_path, [sys.executable, "-c", ORPHAN], tmp_path / "runs")
    assert status == 0
    assert float(text) > BURN * 0.9


def test_logs_report_wall_time_and_judge_nothing(tmp_path):
    (tmp_path / "runs").mkdir()
    (tmp_path / "runs" / "run.log").write_text("Total analysis time (seconds) = 60\n")
    out = tmp_path / "cpu.txt"
    done = subprocess.run([sys.executable, str(SCRIPT), "--out", str(out), "--logs", str(tmp_path / "runs"),
                           "--", "true"], capture_output=True, text=True)
    assert done.returncode == 0 and float(out.read_text()) < 1.0
    assert "= 60.0 over 1 runs" in done.stdout


def test_garbled_log_fails(tmp_path):
    (tmp_path / "runs").mkdir()
    (tmp_path / "runs" / "run.log").write_text("Total analysis time (seconds) = 1.2.3\n")
    status, text = account(tmp_path, ["true"], tmp_path / "runs")
    assert status == 2 and text == "error"


def test_missing_log_folder_fails(tmp_path):
    status, text = account(tmp_path, ["true"], tmp_path / "absent")
    assert status == 2 and text == "error"


def test_counts_that_agree_pass():
    cpu_account.check_agreement(1000.0, 1010.0)
    cpu_account.check_agreement(1010.0, 1000.0)


@pytest.mark.parametrize("counted, charged", [(500.0, 1000.0), (1000.0, 500.0)])
def test_counts_that_differ_fail_in_both_orders(counted, charged):
    with pytest.raises(cpu_account.AccountError):
        cpu_account.check_agreement(counted, charged)


def test_cgroup_hierarchies_are_found(tmp_path):
    mounts = tmp_path / "mounts"
    mounts.write_text("cgroup2 /sys/fs/cgroup/unified cgroup2 rw 0 0\n"
                      "cgroup /sys/fs/cgroup/cpuacct cgroup rw,relatime,cpuacct 0 0\n")
    assert cpu_account.cgroup_root(mounts) == (Path("/sys/fs/cgroup/cpuacct"), 1)
    mounts.write_text("cgroup2 /sys/fs/cgroup cgroup2 rw 0 0\n")
    assert cpu_account.cgroup_root(mounts) == (Path("/sys/fs/cgroup"), 2)


def test_no_cgroup_hierarchy_fails(tmp_path):
    mounts = tmp_path / "mounts"
    mounts.write_text("proc /proc proc rw 0 0\ngarbled\n")
    with pytest.raises(cpu_account.AccountError):
        cpu_account.cgroup_root(mounts)
