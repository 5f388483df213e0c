# ----------------------------------------------------------------------------
# test_loopgain.py -- known answers for the loop-gain lines
# ----------------------------------------------------------------------------

import math

import pytest

import spice_case

P1, P2, PC = 10e3, 17.3205e6, 100e3


def run_case(folder, replace=()):
    return spice_case.run_case("loopgain_case.sp", "loopgain.inc", folder, replace)[0]


def two_pole_crossing():
    """Unity-gain frequency and margin of 1000 / ((1 + s/p1) (1 + s/p2))."""
    low, high = 1e5, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        gain = 1000 / math.hypot(1, middle / P1) / math.hypot(1, middle / P2)
        low, high = (middle, high) if gain > 1 else (low, middle)
    frequency = math.sqrt(low * high)
    margin = 180 - math.degrees(math.atan(frequency / P1) + math.atan(frequency / P2))
    return frequency, margin


def test_known_loops(tmp_path):
    figures = run_case(tmp_path)
    frequency, margin = two_pole_crossing()
    assert figures["dc_gain_db"] == pytest.approx(60, abs=0.05)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["ugf_k_mhz"] == pytest.approx(frequency / 1e6, rel=0.01)
    assert figures["cm_pm_deg"] == pytest.approx(90 + math.degrees(math.atan(PC / 10e6)), abs=0.3)
    assert figures["cm_ugf_k_mhz"] == pytest.approx(10, rel=0.01)
    assert figures["idd_ua"] == pytest.approx(1000, rel=1e-3)


def test_positive_feedback_reads_negative_margin(tmp_path):
    # the loop's phase starts at 180 degrees: brought into (-360, 0] it fails
    figures = run_case(tmp_path, [("eopk   opk    ocmk   n3k   0     -0.5", "eopk   opk    ocmk   n3k   0     0.5"),
                                  ("eonk   onk    ocmk   n3k   0     0.5", "eonk   onk    ocmk   n3k   0     -0.5")])
    _, margin = two_pole_crossing()
    assert figures["pm_deg"] == pytest.approx(margin - 180, abs=0.3)


def test_missing_break_gives_no_passing_figure(tmp_path):
    figures = run_case(tmp_path, [("vzpk   fpk    rpk    dc 0 ac 0\n", "")])
    assert figures.get("pm_deg", -1) < 0
    assert figures.get("dc_gain_db", -1) < 0
