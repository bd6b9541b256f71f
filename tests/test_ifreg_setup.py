# ----------------------------------------------------------------------------
# test_ifreg_setup.py : tests of the interface-register setup search
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import ifreg_setup  # noqa: E402


def run_log(**values):
    names = {"t_clock": 7.136e-9, "gate_peak": 0.002, "en_end": 1.0, **values}
    lines = ["Circuit: * ifreg_setup.sp"]
    lines += [f"{name:<20}=  {value:.6e}" for name, value in names.items() if value is not None]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Measures of one run
# ----------------------------------------------------------------------------

def test_measures_are_read():
    values = ifreg_setup.parse_measures(run_log(t_en_rise=7.55e-9, t_en_data=6.9e-9))
    assert values["t_en_rise"] == pytest.approx(7.55e-9)
    assert ifreg_setup.margin_at(values, "setup", "rd_en_d") == pytest.approx(0.236e-9)


def test_setup_is_clock_minus_data_and_hold_the_reverse():
    values = ifreg_setup.parse_measures(run_log(t_row_data=6.836e-9))
    assert ifreg_setup.margin_at(values, "setup", "row_load") == pytest.approx(0.300e-9)
    later = ifreg_setup.parse_measures(run_log(t_en_data=7.186e-9))
    assert ifreg_setup.margin_at(later, "hold", "rd_en_d") == pytest.approx(0.050e-9)


def test_run_that_did_not_finish_fails():
    with pytest.raises(ifreg_setup.SetupError):
        ifreg_setup.parse_measures(run_log(t_clock=None))


def test_garbled_measure_fails():
    with pytest.raises(ifreg_setup.SetupError):
        ifreg_setup.parse_measures(run_log() + "t_en_rise = 7.5e-9x\n")


def test_data_that_never_moved_fails():
    values = ifreg_setup.parse_measures(run_log())
    with pytest.raises(ifreg_setup.SetupError):
        ifreg_setup.margin_at(values, "setup", "rd_en_d")


# ----------------------------------------------------------------------------
# Capture
# ----------------------------------------------------------------------------

def test_capture_within_ten_percent_push_out():
    reference = 0.40e-9
    fast = ifreg_setup.parse_measures(run_log(t_en_rise=7.136e-9 + 0.43e-9))
    slow = ifreg_setup.parse_measures(run_log(t_en_rise=7.136e-9 + 0.45e-9))
    assert ifreg_setup.captured(fast, "rd_en_d", 1, reference)
    assert not ifreg_setup.captured(slow, "rd_en_d", 1, reference)


def test_output_that_moved_back_is_no_capture():
    # a hold miss: the output rises in time, then falls to the old value
    values = ifreg_setup.parse_measures(run_log(t_en_rise=7.136e-9 + 0.40e-9, en_end=0.02))
    assert not ifreg_setup.captured(values, "rd_en_d", 1, 0.40e-9)


def test_latch_capture_by_level_in_the_high_phase():
    assert ifreg_setup.captured(ifreg_setup.parse_measures(run_log(sel_high=0.98)), "wb_load", 1, None)
    assert not ifreg_setup.captured(ifreg_setup.parse_measures(run_log(sel_high=0.03)), "wb_load", 1, None)


def test_output_that_never_moved_is_no_capture():
    values = ifreg_setup.parse_measures(run_log())
    assert not ifreg_setup.captured(values, "rd_en_d", 0, 0.4e-9)


def test_closed_gate_passes_and_glitch_fails():
    quiet = ifreg_setup.parse_measures(run_log(gate_peak=0.05))
    glitch = ifreg_setup.parse_measures(run_log(gate_peak=0.60))
    assert ifreg_setup.captured(quiet, "row_load", 0, None)
    assert not ifreg_setup.captured(glitch, "row_load", 0, None)


# ----------------------------------------------------------------------------
# Search and worst
# ----------------------------------------------------------------------------

def test_bisection_finds_a_known_threshold():
    lead = ifreg_setup.bisect(lambda lead: lead >= 0.187e-9, -0.3e-9, 1.0e-9, 2e-12)
    assert lead == pytest.approx(0.187e-9, abs=2e-12)
    assert lead >= 0.187e-9


def test_bisection_fails_where_nothing_captures():
    with pytest.raises(ifreg_setup.SetupError):
        ifreg_setup.bisect(lambda lead: False, -0.3e-9, 1.0e-9, 2e-12)


def test_bisection_fails_where_everything_captures():
    with pytest.raises(ifreg_setup.SetupError):
        ifreg_setup.bisect(lambda lead: True, -0.3e-9, 1.0e-9, 2e-12)


def test_worst_is_the_longest_in_either_order():
    assert ifreg_setup.worst({"rd_en_d rise": 0.07e-9, "row_load rise": 0.12e-9}) == ("row_load rise", 0.12e-9)
    assert ifreg_setup.worst({"row_load rise": 0.12e-9, "rd_en_d rise": 0.07e-9}) == ("row_load rise", 0.12e-9)


def test_worst_of_nothing_fails():
    with pytest.raises(ifreg_setup.SetupError):
        ifreg_setup.worst({})
