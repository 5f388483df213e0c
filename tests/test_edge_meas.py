# ----------------------------------------------------------------------------
# test_edge_meas.py -- known answers for the edge-to-sample figure
# ----------------------------------------------------------------------------

import pytest

import spice_case

def run_case(folder, replace=()):
    return spice_case.run_case("edge_meas_case.sp", "edge_meas.inc", folder, replace)


def test_rising_edge_to_sample(tmp_path):
    figures, _ = run_case(tmp_path)
    assert figures["edge_to_sample_ns"] == pytest.approx(92.0, abs=0.2)
    assert figures["edge_to_sample_spread_ns"] == pytest.approx(0.0, abs=0.05)


def test_later_sample_reads_longer(tmp_path):
    figures, _ = run_case(tmp_path, [(".param p3_at   = 122n", ".param p3_at   = 150n")])
    assert figures["edge_to_sample_ns"] == pytest.approx(120.0, abs=0.2)


def test_sample_before_rise_wraps_to_next_period(tmp_path):
    # the rising edge, not the falling one, starts the interval
    figures, _ = run_case(tmp_path, [(".param rise_at = 30n", ".param rise_at = 140n"),
                                     (".param fall_at = 130n", ".param fall_at = 190n")])
    assert figures["edge_to_sample_ns"] == pytest.approx(177.3, abs=0.2)


def test_missing_edge_prints_no_figure(tmp_path):
    figures, stdout = run_case(tmp_path, [("pulse(0 3.3 {rise_at - 0.5n}", "pulse(0 1.0 {rise_at - 0.5n}")])
    assert "edge_to_sample_ns" not in figures
    assert "was not found" in stdout
