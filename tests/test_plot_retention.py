# ----------------------------------------------------------------------------
# test_plot_retention.py : tests of the retention plot
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import plot_retention  # noqa: E402

SCRIPT = ROOT / "scripts" / "plot_retention.py"

HEADER = "row,where,value,unit,netlist"

# (where, worst_us, trip_ratio): the lower retention and the lower trip sit
# in different samples at tt
POINTS = [
    ("tt temp=85.0 sample 1", 520.0, 0.515),
    ("tt temp=85.0 sample 2", 480.0, 0.560),
    ("fs temp=85.0 sample 1", 300.0, 0.690),
    ("fs temp=85.0 sample 2", 310.0, 0.700),
]


def values_csv(tmp_path, points=POINTS, extra=()):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    lines = [HEADER]
    for where, worst, ratio in points:
        lines += [f"retention,{where},{worst},us,schematic",
                  f"retention_stretch,{where},{worst},us,schematic",
                  f"monitor_trip,{where},{ratio},,schematic",
                  f"cap_below_retention,{where},0.5,,schematic"]
    lines += list(extra)
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def test_known_figures(tmp_path):
    figures = plot_retention.corner_figures(plot_retention.read_values([values_csv(tmp_path)]))
    corners = {corner: (worst, trip) for corner, worst, trip in figures}
    assert list(corners) == ["tt temp=85.0", "fs temp=85.0"]

    # lowest of 520 and 480 us; trips of 267.8 and 268.8 us
    assert corners["tt temp=85.0"] == pytest.approx((480.0, 520.0 * 0.515))
    assert corners["fs temp=85.0"] == pytest.approx((300.0, 207.0))


def test_sample_order_does_not_matter(tmp_path):
    forward = plot_retention.corner_figures(plot_retention.read_values([values_csv(tmp_path)]))
    backward = plot_retention.corner_figures(plot_retention.read_values([values_csv(tmp_path / "b", POINTS[::-1])]))
    assert sorted(forward) == sorted(backward)


def test_png_is_small(tmp_path):
    output = tmp_path / "retention.png"
    subprocess.run([sys.executable, str(SCRIPT), str(values_csv(tmp_path)), str(output)], check=True)
    data = output.read_bytes()
    assert data.startswith(b"\x89PNG")
    assert 1000 < len(data) < 100_000


@pytest.mark.parametrize("extra, message", [
    (["retention,ss temp=85.0 sample 1,4x2,us,schematic"], "not a number"),
    (["retention,ss temp=85.0 sample 1,420,ns,schematic"], "not us"),
    (["retention,tt temp=85.0 sample 1,400,us,schematic"], "twice"),
    (["monitor_trip,ss temp=85.0 sample 1,0.5"], "fields"),
])
def test_garbled_values_fail(tmp_path, extra, message):
    with pytest.raises(plot_retention.PlotError, match=message):
        plot_retention.read_values([values_csv(tmp_path, extra=extra)])


def test_no_complete_point_fails(tmp_path):
    folder = values_csv(tmp_path, points=[])
    (folder / "spec" / "values.csv").write_text(HEADER + "\nmonitor_trip,ss temp=85.0 sample 1,0.5,,schematic\n")
    with pytest.raises(plot_retention.PlotError, match="no point"):
        plot_retention.corner_figures(plot_retention.read_values([folder]))


@pytest.mark.parametrize("text", [None, "row,value\n"])
def test_missing_or_wrong_file_exits_non_zero(tmp_path, capsys, text):
    folder = tmp_path / "run"
    if text is not None:
        (folder / "spec").mkdir(parents=True)
        (folder / "spec" / "values.csv").write_text(text)
    output = tmp_path / "retention.png"
    assert plot_retention.main([str(folder), str(output)]) != 0
    assert "plot_retention.py:" in capsys.readouterr().err
    assert not output.exists()


def test_values_of_a_signoff_sim_run():
    # retention bench at tt and 85 C, two samples, as signoff sim wrote it
    values = plot_retention.read_values([ROOT / "tests" / "cases" / "retention_values_tt.csv"])
    figures = plot_retention.corner_figures(values)

    # the trip of sample 2, 1772.54 us at 0.508381, is the lower: 901.12 us
    assert figures == [("tt temp=85.0", 1737.16, pytest.approx(901.123, abs=0.01))]
