#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_account.py : CPU time of a command and all its descendants
# ----------------------------------------------------------------------------
"""Runs a command and prints the CPU time of every process that it started.

The shell's own child times count only the processes that their parents
waited for. This script becomes a child subreaper, so a process whose parent
ends or never waits is handed to it, and it reaps every such process before it
reads its own child times. It also puts the command in a CPU accounting
cgroup of its own, where the kernel charges every process of the run whether
or not anyone waits for it, and it fails when the two counts disagree.

ngspice's "Total analysis time" is wall-clock time, so on a loaded machine it
exceeds the CPU time of its run; the sum of those lines is printed beside the
count for reference and judges nothing."""

import argparse
import ctypes
import os
import re
import resource
import signal
import subprocess
import sys
from pathlib import Path

PR_SET_CHILD_SUBREAPER = 36

# the two counts may differ by the accounting's own rounding and this script
AGREEMENT = 0.02
AGREEMENT_S = 2.0

LOG_TIME = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)\s*$", re.MULTILINE)


class AccountError(Exception):
    pass


# ----------------------------------------------------------------------------
# Subreaper count
# ----------------------------------------------------------------------------

def become_subreaper():
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_CHILD_SUBREAPER, 1, 0, 0, 0) != 0:
        raise AccountError(f"prctl(PR_SET_CHILD_SUBREAPER) failed: {os.strerror(ctypes.get_errno())}")


def reap_orphans():
    """Waits for every process handed to this one, until none is left."""
    while True:
        try:
            os.waitpid(-1, 0)
        except ChildProcessError:
            return
        except InterruptedError:
            continue


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ----------------------------------------------------------------------------
# Cgroup count
# ----------------------------------------------------------------------------

def cgroup_root(mounts="/proc/mounts"):
    """The cpuacct hierarchy of cgroup v1, or the unified one of v2."""
    unified = None
    for line in Path(mounts).read_text().splitlines():
        fields = line.split()
        if len(fields) < 4:
            continue
        if fields[2] == "cgroup" and "cpuacct" in fields[3].split(","):
            return Path(fields[1]), 1
        if fields[2] == "cgroup2" and unified is None:
            unified = Path(fields[1])
    if unified is not None:
        return unified, 2
    raise AccountError("no cpuacct or unified cgroup hierarchy is mounted")


class Cgroup:
    def __init__(self):
        root, self.version = cgroup_root()
        self.path = root / f"cpu_account_{os.getpid()}"
        try:
            self.path.mkdir()
        except OSError as error:
            raise AccountError(f"cannot make the cgroup {self.path}: {error}") from None

    def enter(self):
        """Called in the child before exec; its descendants inherit the group."""
        (self.path / "cgroup.procs").write_text(f"{os.getpid()}\n")

    def seconds(self):
        if self.version == 1:
            return int((self.path / "cpuacct.usage").read_text()) / 1e9
        for line in (self.path / "cpu.stat").read_text().splitlines():
            name, _, value = line.partition(" ")
            if name == "usage_usec":
                return int(value) / 1e6
        raise AccountError(f"{self.path}/cpu.stat has no usage_usec")

    def remove(self):
        try:
            self.path.rmdir()
        except OSError:
            pass


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run(command):
    """Exit status, the subreaper's count and the cgroup's count in seconds."""
    become_subreaper()
    group = Cgroup()
    try:
        before = children_seconds()
        previous = signal.signal(signal.SIGINT, signal.SIG_IGN)
        try:
            status = subprocess.call(command, preexec_fn=group.enter)
        finally:
            signal.signal(signal.SIGINT, previous)
        reap_orphans()
        return status, children_seconds() - before, group.seconds()
    finally:
        group.remove()


def check_agreement(counted, charged):
    if abs(counted - charged) > AGREEMENT * max(counted, charged) + AGREEMENT_S:
        raise AccountError(f"the waited children add up to {counted:.1f} s, but the kernel charged "
                           f"{charged:.1f} s to the run")


def log_seconds(folder):
    """Sum of the analysis times in the logs under a folder, and their count.
    Logs of other tools carry no such line and are passed over."""
    root = Path(folder)
    if not root.is_dir():
        raise AccountError(f"{folder}: no such folder")
    total, count = 0.0, 0
    for path in sorted(root.glob("**/*.log")):
        for value in LOG_TIME.findall(path.read_text(errors="replace")):
            total += float(value)
            count += 1
    return total, count


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True, help="file for the measured CPU seconds")
    parser.add_argument("--logs", default="", help="folder whose ngspice logs are summed for reference")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    options = parser.parse_args(argv)
    command = options.command[1:] if options.command[:1] == ["--"] else options.command
    if not command:
        parser.error("no command")
    try:
        status, counted, charged = run(command)
        check_agreement(counted, charged)
        line = f"cpu_seconds = {counted:.1f}, charged to the run's cgroup = {charged:.1f}"
        if options.logs:
            reported, count = log_seconds(options.logs)
            line += f", ngspice analysis (wall) time in the logs = {reported:.1f} over {count} runs"
    except (AccountError, OSError, ValueError) as error:
        print(f"cpu_account: {error}", file=sys.stderr)
        Path(options.out).write_text("error\n")
        return 2
    Path(options.out).write_text(f"{counted:.1f}\n")
    print(line)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
