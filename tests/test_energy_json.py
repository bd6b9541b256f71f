# ----------------------------------------------------------------------------
# test_energy_json.py : tests of the model's energy file
# ----------------------------------------------------------------------------
import json
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import energy_json  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "energy_json.py"

LINES = """read_cycles = 40
read_pj = 3.5000
columns_pj = 1.4000
timing_pj = 0.81000
col_constant0_all_pj = 0.07000
col_constant0_hit_pj = 0.02780
col_constant0_miss_pj = 0.12790
col_constant1_hit_pj = 0.03860
col_constant1_miss_pj = 0.11580
col_precharge_change_pj = 0.12190
col_precharge_same_pj = 0.08620
col_previous_hit_pj = 0.01520
col_previous_miss_pj = 0.17820
saving_pct = 26.10
"""


def test_known_answer():
    energies = energy_json.from_lines(LINES)
    assert energies["precharge_every_read"] == {"held": 0.0862, "changed": 0.1219}
    assert energies["predict_constant_0"] == {"hit": 0.0278, "miss": 0.1279}
    assert energies["predict_constant_1"] == {"hit": 0.0386, "miss": 0.1158}
    assert energies["predict_previous"] == {"hit": 0.0152, "miss": 0.1782}
    assert energies["shared"] == pytest.approx(2.10, abs=1e-9)


def test_parameters_of_the_model():
    values = energy_json.model_parameters(energy_json.from_lines(LINES))
    assert values["e_every_held"] == 0.0862
    assert values["e_every_changed"] == 0.1219
    assert values["e_const1_miss"] == 0.1158
    assert values["e_previous_hit"] == 0.0152
    assert values["e_shared"] == pytest.approx(2.10)


def test_swapped_lines_fail():
    swapped = LINES.replace("col_previous_hit_pj", "col_x").replace("col_previous_miss_pj", "col_previous_hit_pj")
    swapped = swapped.replace("col_x", "col_previous_miss_pj")
    with pytest.raises(energy_json.EnergyJsonError):
        energy_json.from_lines(swapped)
    held = LINES.replace("col_precharge_same_pj = 0.08620", "col_precharge_same_pj = 0.13000")
    with pytest.raises(energy_json.EnergyJsonError):
        energy_json.from_lines(held)


def test_missing_line_fails():
    with pytest.raises(energy_json.EnergyJsonError, match="col_constant1_hit_pj"):
        energy_json.from_lines(LINES.replace("col_constant1_hit_pj = 0.03860\n", ""))
    with pytest.raises(energy_json.EnergyJsonError, match="columns_pj"):
        energy_json.from_lines(LINES.replace("columns_pj = 1.4000\n", ""))


def test_garbled_or_repeated_line_fails():
    with pytest.raises(energy_json.EnergyJsonError):
        energy_json.from_lines(LINES.replace("col_previous_hit_pj = 0.01520", "col_previous_hit_pj = 0.0152 pJ"))
    with pytest.raises(energy_json.EnergyJsonError):
        energy_json.from_lines(LINES + "col_previous_hit_pj = 0.02\n")
    with pytest.raises(energy_json.EnergyJsonError):
        energy_json.from_lines(LINES.replace("read_pj = 3.5000", "read_pj = 1.0000"))


def test_json_round_trip(tmp_path):
    lines = tmp_path / "energy.txt"
    lines.write_text(LINES)
    out = tmp_path / "energy.json"
    subprocess.run([sys.executable, str(SCRIPT), str(lines), str(out)], check=True)
    assert energy_json.load(out) == energy_json.from_lines(LINES)
    broken = json.loads(out.read_text())
    del broken["predict_previous"]["miss"]
    out.write_text(json.dumps(broken))
    with pytest.raises(energy_json.EnergyJsonError):
        energy_json.load(out)


def test_command_fails_on_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.txt")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "energy_json.py" in done.stderr
