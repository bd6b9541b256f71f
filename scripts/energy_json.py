#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# energy_json.py : per-mode read energies for the model
# ----------------------------------------------------------------------------
"""Turns the lines that energy.py prints into the energy file of the model,
or checks such a file: energy_json.py LINES_OR_JSON [OUT.json]."""

import json
import re
import sys
from pathlib import Path

# JSON group and case, and the line of energy.py that gives it
CASES = {
    ("precharge_every_read", "held"):    "col_precharge_same_pj",
    ("precharge_every_read", "changed"): "col_precharge_change_pj",
    ("predict_constant_0", "hit"):       "col_constant0_hit_pj",
    ("predict_constant_0", "miss"):      "col_constant0_miss_pj",
    ("predict_constant_1", "hit"):       "col_constant1_hit_pj",
    ("predict_constant_1", "miss"):      "col_constant1_miss_pj",
    ("predict_previous", "hit"):         "col_previous_hit_pj",
    ("predict_previous", "miss"):        "col_previous_miss_pj",
}

# parameter of the model for each case
PARAMETERS = {
    ("precharge_every_read", "held"):    "e_every_held",
    ("precharge_every_read", "changed"): "e_every_changed",
    ("predict_constant_0", "hit"):       "e_const0_hit",
    ("predict_constant_0", "miss"):      "e_const0_miss",
    ("predict_constant_1", "hit"):       "e_const1_hit",
    ("predict_constant_1", "miss"):      "e_const1_miss",
    ("predict_previous", "hit"):         "e_previous_hit",
    ("predict_previous", "miss"):        "e_previous_miss",
}

LINE = re.compile(r"^\s*(\w+)\s*=\s*(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$")


class EnergyJsonError(Exception):
    pass


def parse_lines(text):
    """Figures of energy.py's output. Other lines are skipped, but a figure
    line that does not parse, or a figure given twice, fails."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if "=" not in line:
            continue
        match = LINE.match(line)
        if not match:
            raise EnergyJsonError(f"line {number} is not 'name = number': {line.strip()!r}")
        if match[1] in figures:
            raise EnergyJsonError(f"{match[1]} is given twice")
        figures[match[1]] = float(match[2])
    return figures


def from_lines(text):
    """Energy file of the model from energy.py's lines. The shared energy is
    every block's energy of a read cycle less the sixteen columns'."""
    figures = parse_lines(text)
    missing = [name for name in [*CASES.values(), "read_pj", "columns_pj"] if name not in figures]
    if missing:
        raise EnergyJsonError(f"no line for {', '.join(missing)}")
    energies = {}
    for (group, case), name in CASES.items():
        energies.setdefault(group, {})[case] = figures[name]
    energies["shared"] = figures["read_pj"] - figures["columns_pj"]
    check(energies)
    return energies


def check(energies):
    """Every case present and positive, and a swing never cheaper than its hit."""
    for (group, case) in CASES:
        value = energies.get(group, {}).get(case) if isinstance(energies.get(group), dict) else None
        if not isinstance(value, (int, float)) or not value > 0:
            raise EnergyJsonError(f"{group}.{case} is missing or not a positive number")
    shared = energies.get("shared")
    if not isinstance(shared, (int, float)) or not shared > 0:
        raise EnergyJsonError("shared is missing or not a positive number")
    for group, (low, high) in (("precharge_every_read", ("held", "changed")), ("predict_constant_0", ("hit", "miss")),
                               ("predict_constant_1", ("hit", "miss")), ("predict_previous", ("hit", "miss"))):
        if energies[group][low] > energies[group][high]:
            raise EnergyJsonError(f"{group}.{low} exceeds {group}.{high}, so the lines are swapped")


def load(path):
    """Energies from a JSON file of the model or from energy.py's lines."""
    text = Path(path).read_text()
    if text.lstrip().startswith("{"):
        try:
            energies = json.loads(text)
        except json.JSONDecodeError as error:
            raise EnergyJsonError(f"{path}: {error}") from None
        check(energies)
        return energies
    return from_lines(text)


def model_parameters(energies):
    """Parameter lines of the model. Without energies every one is zero, and
    no energy figure is printed from them."""
    if energies is None:
        return {name: 0.0 for name in [*PARAMETERS.values(), "e_shared"]}
    values = {name: float(energies[group][case]) for (group, case), name in PARAMETERS.items()}
    values["e_shared"] = float(energies["shared"])
    return values


def main(argv):
    if len(argv) not in (2, 3):
        raise EnergyJsonError("usage: energy_json.py LINES_OR_JSON [OUT.json]")
    text = json.dumps(load(argv[1]), indent=2) + "\n"
    if len(argv) == 3:
        Path(argv[2]).write_text(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (EnergyJsonError, OSError) as error:
        print(f"energy_json.py: {error}", file=sys.stderr)
        sys.exit(1)
