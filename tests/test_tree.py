# ----------------------------------------------------------------------------
# test_tree.py : tests of the decision tree that picks column modes
# ----------------------------------------------------------------------------
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import tree  # noqa: E402

SCRIPT = ROOT / "scripts" / "tree.py"
SPEC_TRACE = ROOT / "tests" / "cases" / "spec_trace.txt"

# schematic figures of the energy run at tt, pJ
SPEC_ENERGIES = {
    "precharge_every_read": {"held": 0.0862, "changed": 0.1219},
    "predict_constant_0":   {"hit": 0.0278, "miss": 0.1279},
    "predict_constant_1":   {"hit": 0.0386, "miss": 0.1158},
    "predict_previous":     {"hit": 0.0152, "miss": 0.1782},
    "shared": 2.10,
}

# a swing costs far more than a DOUT change, so precharge-every-read wins
# on a random column
CHEAP_PRECHARGE = {
    "precharge_every_read": {"held": 0.05, "changed": 0.06},
    "predict_constant_0":   {"hit": 0.02, "miss": 0.15},
    "predict_constant_1":   {"hit": 0.03, "miss": 0.14},
    "predict_previous":     {"hit": 0.02, "miss": 0.15},
    "shared": 1.0,
}

READS = 400


# ----------------------------------------------------------------------------
# Column patterns and their statistics by hand (400 reads, 399 pairs)
# ----------------------------------------------------------------------------

def mostly_one(read):
    """1 except every eighth read: bias 350/400, 99 changes, repeat 300/399."""
    return 0 if read % 8 == 7 else 1


def runs_of_ten(read):
    """Runs of ten: bias 1/2, 39 changes, repeat 360/399."""
    return read // 10 % 2


def pairs(read):
    """0 0 1 1: bias 1/2, 199 changes, repeat 200/399."""
    return read // 2 % 2


def constant_zero(read):
    return 0


def trace(columns, reads=READS):
    """Trace text whose column c follows columns[c]; other columns stay 0."""
    lines = ["# test trace"]
    for read in range(reads):
        word = sum(pattern(read) << column for column, pattern in columns.items())
        lines.append(f"{read % 16:x} {word:04x}")
    return "\n".join(lines) + "\n"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def energy_file(tmp_path, energies=SPEC_ENERGIES, name="energy.json"):
    return write(tmp_path, name, json.dumps(energies))


def choices(tmp_path, columns, energies=SPEC_ENERGIES):
    words = tree.read_trace(write(tmp_path, "trace.txt", trace(columns)))
    return tree.decide(words, tree.read_energies(energy_file(tmp_path, energies)))


# ----------------------------------------------------------------------------
# Thresholds
# ----------------------------------------------------------------------------

def test_thresholds_of_the_schematic_energies():
    limits = tree.thresholds(SPEC_ENERGIES)

    # predict-previous: (0.1782 - 0.1219) / ((0.1782 - 0.0152) - (0.1219 - 0.0862))
    assert limits["predict_previous"] == pytest.approx(0.0563 / 0.1273, abs=1e-6)
    assert limits["predict_previous"] == pytest.approx(0.44226, abs=1e-4)

    # predict-constant: 0.0714 h^2 - b h + c = 0, smaller root
    for mode, b, c, expected in (("predict_constant_0", 0.1715, 0.0417, 0.27452),
                                 ("predict_constant_1", 0.1486, 0.0296, 0.22305)):
        root = (b - math.sqrt(b * b - 4 * 0.0714 * c)) / (2 * 0.0714)
        assert limits[mode] == pytest.approx(root, abs=1e-6)
        assert limits[mode] == pytest.approx(expected, abs=1e-4)


def test_thresholds_with_no_dout_cost():
    limits = tree.thresholds(CHEAP_PRECHARGE)

    # (0.15 - 0.06) / (0.13 - 0.01), and (miss - held) / (miss - hit) with d = 0.01
    assert limits["predict_previous"] == pytest.approx(0.75, abs=1e-9)
    assert limits["predict_constant_0"] == pytest.approx(0.73960, abs=1e-4)
    assert limits["predict_constant_1"] == pytest.approx(0.78779, abs=1e-4)

    flat = json.loads(json.dumps(CHEAP_PRECHARGE))
    flat["precharge_every_read"]["changed"] = 0.05
    assert tree.thresholds(flat)["predict_constant_0"] == pytest.approx(0.10 / 0.13, abs=1e-9)


# ----------------------------------------------------------------------------
# Decisions
# ----------------------------------------------------------------------------

def test_each_mode_by_hand(tmp_path):
    _, stats, picked = choices(tmp_path, {0: mostly_one, 1: runs_of_ten, 2: pairs, 3: lambda read: 1 - mostly_one(read)})

    assert stats[0].bias == pytest.approx(350 / 400)
    assert stats[0].repeat == pytest.approx(300 / 399)
    assert stats[1].repeat == pytest.approx(360 / 399)
    assert stats[1].change == pytest.approx(39 / 399)
    assert stats[2].repeat == pytest.approx(200 / 399)

    # both predict modes qualify; the lower expected energy wins
    assert (picked[0].mode, picked[0].pconst) == ("predict_constant", 1)
    assert (picked[3].mode, picked[3].pconst) == ("predict_constant", 0)
    assert (picked[1].mode, picked[1].pconst) == ("predict_previous", 0)

    # a hit probability of 200/399 against 1/2, but a predict-previous miss
    # costs more: 0.0965 pJ against 0.0772 pJ for PCONST 1
    assert (picked[2].mode, picked[2].pconst) == ("predict_constant", 1)
    assert picked[2].energy == pytest.approx(0.5 * 0.0386 + 0.5 * 0.1158)

    # expected energies
    assert picked[0].energy == pytest.approx(0.0386 * 0.875 + 0.1158 * 0.125)
    assert picked[1].energy == pytest.approx(0.0152 * 360 / 399 + 0.1782 * 39 / 399)
    assert picked[1].precharge == pytest.approx(0.0862 * 360 / 399 + 0.1219 * 39 / 399)


def test_random_column_goes_to_precharge_when_cheapest(tmp_path):
    _, _, picked = choices(tmp_path, {0: mostly_one, 1: runs_of_ten, 2: pairs}, CHEAP_PRECHARGE)

    # 0.875 above 0.7878, 360/399 above 0.75, and 200/399 below both
    assert (picked[0].mode, picked[0].pconst) == ("predict_constant", 1)
    assert picked[1].mode == "predict_previous"
    assert (picked[2].mode, picked[2].pconst) == ("precharge_every_read", 0)
    assert picked[2].energy == pytest.approx(0.05 + 199 / 399 * 0.01)


def test_constant_column_ties_to_predict_previous(tmp_path):
    _, stats, picked = choices(tmp_path, {0: constant_zero})
    assert stats[0].repeat == 1.0 and stats[0].bias == 0.0
    assert picked[0].mode == "predict_previous"
    assert picked[0].energy == pytest.approx(0.0152)


def test_swapped_columns_swap_their_choices(tmp_path):
    forward = [choice.mode for choice in choices(tmp_path, {4: mostly_one, 9: runs_of_ten})[2]]
    backward = [choice.mode for choice in choices(tmp_path, {4: runs_of_ten, 9: mostly_one})[2]]
    assert forward[4] == backward[9] == "predict_constant"
    assert forward[9] == backward[4] == "predict_previous"


def test_specification_trace(tmp_path):
    modes = tmp_path / "modes.txt"
    result = subprocess.run([sys.executable, str(SCRIPT), str(SPEC_TRACE), str(energy_file(tmp_path)),
                             "--modes", str(modes)], capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)

    rows = [line.split() for line in modes.read_text().splitlines() if not line.startswith("#")]
    assert [int(row[0]) for row in rows] == list(range(16))

    # upper byte repeats at 0.95; the lower byte is random, where predict-constant
    # is the cheaper predict mode on every column
    assert [row[1] for row in rows[8:]] == ["10"] * 8
    assert [row[1] for row in rows[:8]] == ["01"] * 8
    assert float(figures["breakeven_repeat"]) == pytest.approx(0.4423, abs=1e-4)
    assert float(figures["tree_column_pj"]) < 0.6 * float(figures["per_column_pj"])


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    ("0 1234\n1 12g4\n", "four hex digits"),
    ("0 1234\n1 123\n", "four hex digits"),
    ("0 1234\n1 12345\n", "four hex digits"),
    ("0 1234\n10 1234\n", "outside"),
    ("0 1234\nx 1234\n", "ADDR WORD"),
    ("0 1234 5\n1 1234\n", "ADDR WORD"),
    ("# only one read\n0 1234\n", "at least 2"),
])
def test_bad_trace_fails(tmp_path, text, message):
    with pytest.raises(tree.TreeError, match=message):
        tree.read_trace(write(tmp_path, "trace.txt", text))


def bad_energies():
    swapped = json.loads(json.dumps(SPEC_ENERGIES))
    swapped["predict_previous"] = {"hit": 0.1782, "miss": 0.0152}
    missing = json.loads(json.dumps(SPEC_ENERGIES))
    del missing["predict_constant_1"]
    text = json.loads(json.dumps(SPEC_ENERGIES))
    text["precharge_every_read"]["held"] = "0.0862"
    negative = json.loads(json.dumps(SPEC_ENERGIES))
    negative["shared"] = -1.0
    return [swapped, missing, text, negative]


@pytest.mark.parametrize("energies", bad_energies())
def test_bad_energy_file_fails(tmp_path, energies):
    with pytest.raises(tree.TreeError):
        tree.read_energies(energy_file(tmp_path, energies))


def test_garbled_energy_file_fails(tmp_path):
    with pytest.raises(tree.TreeError, match="not JSON"):
        tree.read_energies(write(tmp_path, "energy.json", '{"shared": 2.1,'))


@pytest.mark.parametrize("missing", ["trace", "energy"])
def test_missing_file_exits_non_zero(tmp_path, missing):
    trace_path = write(tmp_path, "trace.txt", trace({0: pairs}))
    energy_path = energy_file(tmp_path)
    (trace_path if missing == "trace" else energy_path).unlink()
    result = subprocess.run([sys.executable, str(SCRIPT), str(trace_path), str(energy_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "tree_column_pj" not in result.stdout
