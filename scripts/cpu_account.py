#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_account.py : CPU time of a command and all its descendants
# ----------------------------------------------------------------------------
"""Runs a command and prints the CPU time of every process that it started.

The shell's own child times count only the processes that their parents
waited for. This script becomes a child subreaper, so a process whose parent
ends or never waits is handed to it, and it reaps every such process before it
reads its own child times. With --logs it also sums the analysis times that
ngspice reports in the logs of the folder, and it fails when that sum exceeds
the measured CPU time, which would show that a child escaped the count."""

import argparse
import ctypes
import errno
import os
import re
import resource
import signal
import subprocess
import sys
from pathlib import Path

PR_SET_CHILD_SUBREAPER = 36

# CPU time of an ngspice run's analyses, a lower bound of its whole CPU time
LOG_TIME = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)\s*$", re.MULTILINE)


class AccountError(Exception):
    pass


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


def run(command):
    """Exit status of the command and the CPU seconds of all its descendants."""
    become_subreaper()
    before = children_seconds()
    previous = signal.signal(signal.SIGINT, signal.SIG_IGN)
    try:
        status = subprocess.call(command)
    finally:
        signal.signal(signal.SIGINT, previous)
    reap_orphans()
    return status, children_seconds() - before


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
    parser.add_argument("--logs", default="", help="folder searched for run.log files after the command")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    options = parser.parse_args(argv)
    command = options.command[1:] if options.command[:1] == ["--"] else options.command
    if not command:
        parser.error("no command")
    try:
        status, seconds = run(command)
        line = f"cpu_seconds = {seconds:.1f}"
        if options.logs:
            reported, count = log_seconds(options.logs)
            line += f", analysis time in the logs = {reported:.1f} over {count} runs"
            if reported > seconds * 1.02 + 1.0:
                raise AccountError(f"the run logs report {reported:.1f} s, more than the {seconds:.1f} s counted")
    except (AccountError, OSError, ValueError) as error:
        print(f"cpu_account: {error}", file=sys.stderr)
        Path(options.out).write_text("error\n")
        return 2
    Path(options.out).write_text(f"{seconds:.1f}\n")
    print(line)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
