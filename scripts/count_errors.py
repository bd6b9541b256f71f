#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# count_errors.py : wrong bits of a macro function run
# ----------------------------------------------------------------------------
"""Reads the checker's log (reads.txt in $SIGNOFF_DIR, or a path given) and prints errors = wrong bits."""

import os
import re
import sys
from pathlib import Path

READS = 32
WIDTH = 16

READ_LINE = re.compile(r"read (\d+) expect ([0-9a-fA-F]{4}) got ([0-9a-fA-FxXzZ]{4})")
DONE_LINE = re.compile(r"done slots (\d+) held_refresh_writes (\d+)")


class RunError(Exception):
    pass


def wrong_bits(expect, got):
    """Bits of got that differ from expect; an unknown or floating bit counts as wrong."""
    count = 0
    for expect_digit, got_digit in zip(expect.lower(), got.lower()):
        if got_digit in "xz":
            count += 4
        else:
            count += bin(int(expect_digit, 16) ^ int(got_digit, 16)).count("1")
    return count


def count(text, reads=READS):
    """Returns (errors, slots, held_refresh_writes) from the checker's log text."""
    errors, seen, done = 0, 0, None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if match := READ_LINE.fullmatch(line.strip()):
            if int(match[1]) > 15:
                raise RunError(f"line {number}: row {match[1]} is outside the array")
            errors += wrong_bits(match[2], match[3])
            seen += 1
        elif match := DONE_LINE.fullmatch(line.strip()):
            done = int(match[1]), int(match[2])
        else:
            raise RunError(f"line {number} is not a checker line: {line!r}")
    if done is None:
        raise RunError("the checker never finished its pattern")
    if seen != reads:
        raise RunError(f"{seen} reads were checked, not {reads}")
    return errors, *done


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "reads.txt"
    try:
        errors, slots, held = count(path.read_text())
    except (OSError, RunError) as error:
        print(f"count_errors: {error}", file=sys.stderr)
        return 1
    print(f"errors = {errors}")
    print(f"refresh_slots = {slots}")
    print(f"held_refresh_writes = {held}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
