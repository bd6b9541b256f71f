# ----------------------------------------------------------------------------
# test_waveforms.py : tests of the shared wrdata reader and crossings
# ----------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
import waveforms  # noqa: E402


class ReadError(Exception):
    pass


TABLE = """ time        v(clk)       V(Out)
 0.0         0.0          1.2

 1.0e-9      1.2          0.6
 2.0e-9      0.0          0.0
"""


def written(tmp_path, text, name="wave.dat"):
    path = tmp_path / name
    path.write_text(text)
    return path


def spoiled(tmp_path, old, new):
    """TABLE with one field of line 4 replaced."""
    lines = TABLE.splitlines()
    lines[3] = lines[3].replace(old, new, 1)
    return written(tmp_path, "\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_table_known_answer(tmp_path):
    names, table = waveforms.read_table(written(tmp_path, TABLE), ReadError)
    assert names == ["time", "v(clk)", "V(Out)"]
    assert table.tolist() == [[0.0, 0.0, 1.2], [1.0e-9, 1.2, 0.6], [2.0e-9, 0.0, 0.0]]


def test_columns_by_renamed_name(tmp_path):
    columns = waveforms.read_columns(written(tmp_path, TABLE), ReadError, lambda name: name.lower().strip("v()"))
    assert list(columns) == ["time", "clk", "out"]
    assert columns["out"].tolist() == [1.2, 0.6, 0.0]


def test_repeated_name_keeps_the_first_column_when_allowed(tmp_path):
    path = written(tmp_path, "time TIME a\n0 0 5\n1 1 6\n2 2 7\n")
    assert waveforms.read_columns(path, ReadError, repeats=True)["time"].tolist() == [0, 1, 2]
    with pytest.raises(ReadError, match="time more than once"):
        waveforms.read_columns(path, ReadError)


def test_crossings_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.5])
    assert waveforms.crossings(time, value, 0.5, "rise").tolist() == [0.5]
    assert waveforms.crossings(time, value, 0.5, "fall").tolist() == [2.5]
    assert waveforms.crossings(time, value, 2.0, "rise").size == 0


# ----------------------------------------------------------------------------
# Files that must fail, with the line they fail at
# ----------------------------------------------------------------------------

# a field of line 4 replaced, and the message
SPOILED = {
    "garbled_row": ("0.6", "0.6x", "line 4: a field is not a number"),
    "truncated_row": ("0.6", "", "line 4: 2 fields, the header 3"),
    "not_finite": ("0.6", "nan", "line 4: a value is not finite"),
    "unordered_time": ("1.0e-9", "3.0e-9", "line 5: time does not increase"),
}


@pytest.mark.parametrize("old, new, message", SPOILED.values(), ids=SPOILED.keys())
def test_spoiled_row_fails_at_its_line(tmp_path, old, new, message):
    with pytest.raises(ReadError, match=message):
        waveforms.read_table(spoiled(tmp_path, old, new), ReadError)


@pytest.mark.parametrize("text, message", [(None, "absent.dat is missing"),
                                           ("time a\n0 1\n", "fewer than two time points"),
                                           (TABLE.replace("time", "v(a)"), "v\\(a\\), not time")],
                         ids=["missing_file", "one_time_point", "first_column_not_time"])
def test_bad_file_fails(tmp_path, text, message):
    path = tmp_path / "absent.dat" if text is None else written(tmp_path, text)
    with pytest.raises(ReadError, match=message):
        waveforms.read_table(path, ReadError)


# ----------------------------------------------------------------------------
# Each script keeps its own error
# ----------------------------------------------------------------------------

def script(name):
    specification = importlib.util.spec_from_file_location(f"{name}_under_test", SCRIPTS / f"{name}.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


READERS = [("access", "read_waveforms", "AccessError"), ("energy", "read_waveforms", "EnergyError"),
           ("retention", "read_waveforms", "MeasurementError"), ("count_swings", "read_lines", "MeasurementError")]


@pytest.mark.parametrize("name, reader, error", READERS)
@pytest.mark.parametrize("old, new, message", SPOILED.values(), ids=SPOILED.keys())
def test_scripts_fail_with_their_own_error(tmp_path, name, reader, error, old, new, message):
    module = script(name)
    with pytest.raises(getattr(module, error), match=message):
        getattr(module, reader)(spoiled(tmp_path, old, new))
    with pytest.raises(getattr(module, error), match="missing"):
        getattr(module, reader)(tmp_path / "absent.dat")
