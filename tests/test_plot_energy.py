# ----------------------------------------------------------------------------
# test_plot_energy.py : tests of the read energy plot
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import plot_energy  # noqa: E402

SCRIPT = ROOT / "scripts" / "plot_energy.py"

FIGURES = {
    "read_cycles": "12", "read_pj": "3.5590",
    "columns_pj": "1.42400", "timing_pj": "0.80600", "clock_pj": "0.23800", "rowdec_pj": "0.34700",
    "controller_pj": "0.72900", "monitor_pj": "0.01400", "rowdec_vwwl_pj": "0.00080",
    "monitor_vwwl_pj": "0.00020", "vwwl_pj": "0.00100",
    "col_constant0_hit_pj": "0.02780", "col_constant0_miss_pj": "0.12790",
    "col_constant1_hit_pj": "0.03860", "col_constant1_miss_pj": "0.11580",
    "col_precharge_same_pj": "0.08620", "col_precharge_change_pj": "0.12190",
    "col_previous_hit_pj": "0.01520", "col_previous_miss_pj": "0.17820",
}

NOISE = ["Circuit: * energy run at tt", "Note: Starting dynamic gmin stepping", "",
         "Total analysis time (seconds) = 812.3"]


def run_folder(tmp_path, figures=FIGURES, extra=(), log="run.log"):
    folder = tmp_path / "energy_tt"
    folder.mkdir()
    lines = NOISE + [f"{name} = {value}" for name, value in figures.items()] + list(extra)
    (folder / log).write_text("\n".join(lines) + "\n")
    return folder


def test_known_figures(tmp_path):
    modes, blocks = plot_energy.energy_figures(run_folder(tmp_path))
    assert modes[0] == (0.0862, 0.1219)
    assert modes[3] == (0.0152, 0.1782)
    assert blocks[0] == pytest.approx(0.806)
    assert blocks[2] == pytest.approx(0.3478)
    assert blocks[5] == pytest.approx(1.424)


def test_post_log_is_read_beside_run_log(tmp_path):
    folder = run_folder(tmp_path, log="post.log")
    (folder / "run.log").write_text("\n".join(NOISE) + "\n")
    modes, _ = plot_energy.energy_figures(folder)
    assert modes[1] == (0.0278, 0.1279)

    (folder / "run.log").write_text("timing_pj = 0.806\n")
    with pytest.raises(plot_energy.PlotError, match="twice"):
        plot_energy.energy_figures(folder)


def test_png_is_small(tmp_path):
    output = tmp_path / "read_energy.png"
    subprocess.run([sys.executable, str(SCRIPT), str(run_folder(tmp_path)), str(output)], check=True)
    data = output.read_bytes()
    assert data.startswith(b"\x89PNG")
    assert 1000 < len(data) < 100_000


@pytest.mark.parametrize("change, message", [
    ({"timing_pj": "0.8x"}, "not a number"),
    ({"timing_pj": "1.61200"}, "add up"),
    ({"col_previous_miss_pj": None}, "no col_previous_miss_pj"),
])
def test_bad_run_log_fails(tmp_path, change, message):
    figures = {name: value for name, value in {**FIGURES, **change}.items() if value is not None}
    with pytest.raises(plot_energy.PlotError, match=message):
        plot_energy.energy_figures(run_folder(tmp_path, figures))


def test_figure_printed_twice_fails(tmp_path):
    with pytest.raises(plot_energy.PlotError, match="twice"):
        plot_energy.energy_figures(run_folder(tmp_path, extra=["clock_pj = 0.2"]))


def test_missing_run_exits_non_zero(tmp_path, capsys):
    output = tmp_path / "read_energy.png"
    assert plot_energy.main([str(tmp_path / "none"), str(output)]) != 0
    assert "missing" in capsys.readouterr().err
    assert not output.exists()
