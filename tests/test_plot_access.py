# ----------------------------------------------------------------------------
# test_plot_access.py : access plot against the stored level
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import plot_access  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "plot_access.py"
HEADER = "row,where,value,unit,netlist\n"


def table(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def test_points_in_order_of_level(tmp_path):
    path = table(tmp_path, ["access,ss temp=0.0 vret=0.8,1.10,ns,schematic",
                            "access_stretch,ss temp=0.0 vret=0.8,1.10,ns,schematic",
                            "access,ss temp=0.0 vret=0.6,2.40,ns,schematic",
                            "access,ss temp=0.0 vret=0.7,1.35,ns,schematic"])
    assert plot_access.read_points(path) == [(0.6, 2.40), (0.7, 1.35), (0.8, 1.10)]


@pytest.mark.parametrize("first, second", [("1.35", "1.50"), ("1.50", "1.35")])
def test_worse_of_two_values_at_a_level(tmp_path, first, second):
    path = table(tmp_path, [f"access,ss temp=0.0 vret=0.7,{first},ns,schematic",
                            f"access,ss temp=85.0 vret=0.7,{second},ns,schematic",
                            "access,ss temp=0.0 vret=0.8,1.10,ns,schematic"])
    assert plot_access.read_points(path)[0] == (0.7, 1.50)


def test_picture_written(tmp_path):
    path = table(tmp_path, ["access,ss temp=0.0 vret=0.6,2.40,ns,schematic",
                            "access,ss temp=0.0 vret=0.7,1.35,ns,schematic"])
    output = tmp_path / "access.png"
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), str(output)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert output.stat().st_size > 1000


@pytest.mark.parametrize("lines", [
    ["access,ss temp=0.0 vret=0.7,fast,ns,schematic", "access,ss temp=0.0 vret=0.8,1.1,ns,schematic"],
    ["access,ss temp=0.0,1.35,ns,schematic", "access,ss temp=0.0 vret=0.8,1.1,ns,schematic"],
    ["access,ss temp=0.0 vret=0.7,1.35,ps,schematic", "access,ss temp=0.0 vret=0.8,1.1,ns,schematic"],
    ["access,ss temp=0.0 vret=0.7,1.35,ns"],
    ["access,ss temp=0.0 vret=0.7,1.35,ns,schematic"],
])
def test_garbled_table_fails(tmp_path, lines):
    with pytest.raises(plot_access.PlotError):
        plot_access.read_points(table(tmp_path, lines))


def test_missing_table_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none"), str(tmp_path / "a.png")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "missing" in done.stderr
