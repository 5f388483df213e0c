# ----------------------------------------------------------------------------
# test_sine.py -- known answers for the sine comparison
# ----------------------------------------------------------------------------

import json
import math
import os
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import bench  # noqa: E402
import corners  # noqa: E402
import sine  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
T = sine.T
START = 1e-9 + 6 * T


# ----------------------------------------------------------------------------
# Known signals
# ----------------------------------------------------------------------------

def signal(case, period):
    """Per-period record of a case of sine_signals.json."""
    count = case["cycles"] * period
    seconds = np.arange(count) * T
    tone_hz = sine.FS / period
    record = case["dc_v"] + case["amplitude_v"] * np.sin(
        2 * np.pi * tone_hz * seconds + math.radians(case["phase_deg"]))
    for line in case["lines"]:
        amplitude = case["amplitude_v"] * 10 ** (line["level_dbc"] / 20)
        record += amplitude * np.sin(2 * np.pi * line["hz"] * seconds
                                     + math.radians(line["phase_deg"]))
    if "noise_rms_v" in case:
        record += case["noise_rms_v"] * np.random.default_rng(case["seed"]).standard_normal(count)
    return record


def known_cases():
    data = json.loads((CASES / "sine_signals.json").read_text())
    return [(case, data["signal_period"]) for case in data["cases"]]


@pytest.mark.parametrize("case,period", known_cases(),
                         ids=[case["name"] for case, _ in known_cases()])
def test_known_signals(case, period):
    figures = sine.tone_figures(signal(case, period), period)
    expect = case["expect"]
    assert figures["tone_hz"] == pytest.approx(5000.0)
    assert figures["load_amp_v"] == pytest.approx(expect["load_amp_v"], rel=1e-6)
    for name in ("h2_dbc", "h3_dbc"):
        if name in expect:
            assert figures[name] == pytest.approx(expect[name], abs=0.01)
    tolerance = 0.5 if "noise_rms_v" in case else 0.1
    assert figures["error_dbc"] == pytest.approx(expect["error_dbc"], abs=tolerance)
    if "phase_deg" in expect:
        assert figures["phase_deg"] % 360 == pytest.approx(expect["phase_deg"] % 360, abs=1e-4)


def test_error_sees_a_line_beside_the_tone_and_not_outside_the_band():
    cases = {case["name"]: (case, period) for case, period in known_cases()}
    case, period = cases["inband_error"]
    inside = dict(case, lines=[line for line in case["lines"] if line["hz"] < 20e3])
    outside = dict(case, lines=[line for line in case["lines"] if line["hz"] > 20e3])
    assert sine.tone_figures(signal(inside, period), period)["error_dbc"] == pytest.approx(
        -75.0, abs=0.1)
    with_both = sine.tone_figures(signal(case, period), period)["error_dbc"]
    assert with_both == pytest.approx(sine.tone_figures(signal(inside, period), period)["error_dbc"],
                                      abs=0.1)
    # a rectangular record would read this line at about -74 dBc
    assert sine.tone_figures(signal(outside, period), period)["error_dbc"] < -90


def test_band_edge_bin_counts_half():
    weights = sine.bin_weights(2048)
    assert weights[0] == 0.0
    assert np.all(weights[1:8] == 1.0)
    assert weights[8] == pytest.approx(0.5)
    assert np.all(weights[9:] == 0.0)


def test_record_that_is_not_whole_signal_periods_fails():
    case, period = known_cases()[0]
    record = signal(case, period)
    with pytest.raises(ValueError):
        sine.tone_figures(record[:2000], period)
    with pytest.raises(ValueError):
        sine.tone_figures(record[:1000], period)


def test_missing_or_garbled_value_in_a_record_fails():
    case, period = known_cases()[0]
    record = signal(case, period)
    for bad in (np.nan, np.inf):
        broken = record.copy()
        broken[700] = bad
        with pytest.raises(ValueError):
            sine.tone_figures(broken, period)


def test_harmonic_outside_the_band_fails():
    # 10 kHz puts H3 at 30 kHz
    record = np.sin(2 * np.pi * np.arange(1024) / 512)
    with pytest.raises(ValueError):
        sine.tone_figures(record, 512)


# ----------------------------------------------------------------------------
# Waveform to per-period means
# ----------------------------------------------------------------------------

def dense_means(time_s, value, start, periods):
    """Independent reference: the waveform on a 1 ps grid, averaged."""
    means = []
    for k in range(periods):
        grid = np.linspace(start + k * T, start + (k + 1) * T, 195313)
        samples = np.interp(grid, time_s, value)
        means.append(np.mean(0.5 * (samples[1:] + samples[:-1])))
    return np.array(means)


def test_period_means_of_a_case_waveform():
    time_s, value = sine.read_waveform(CASES / "sine_waveform.txt")
    means = sine.period_means(time_s, value, START, 4)
    assert means == pytest.approx(dense_means(time_s, value, START, 4), abs=1e-7)
    # the record's edges move with its start, one period later drops the first
    later = sine.period_means(time_s, value, START + T, 3)
    assert later == pytest.approx(means[1:], abs=1e-12)


def test_period_means_of_a_ramp():
    time_s = np.array([0.0, 0.3e-6, 0.35e-6, 2e-6])
    value = 2.0 + 3e6 * time_s
    means = sine.period_means(time_s, value, START, 3)
    middles = START + (np.arange(3) + 0.5) * T
    assert means == pytest.approx(2.0 + 3e6 * middles, rel=1e-12)


@pytest.mark.parametrize("name", ["sine_waveform_garbled.txt", "sine_waveform_missing.txt"])
def test_garbled_or_missing_waveform_value_fails(name):
    with pytest.raises(ValueError):
        sine.read_waveform(CASES / name)


def test_waveform_that_ends_early_fails():
    time_s, value = sine.read_waveform(CASES / "sine_waveform_short.txt")
    with pytest.raises(ValueError):
        sine.period_means(time_s, value, START, 4)


def test_waveform_running_backwards_fails():
    time_s, value = sine.read_waveform(CASES / "sine_waveform.txt")
    time_s = time_s.copy()
    time_s[50], time_s[51] = time_s[51], time_s[50]
    with pytest.raises(ValueError):
        sine.period_means(time_s, value, START, 4)


# ----------------------------------------------------------------------------
# Deck log and the model on the same record
# ----------------------------------------------------------------------------

def test_deck_log_gives_the_record(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "sine_run.log").read_text())
    record = sine.deck_record(tmp_path)
    assert record == {"k_first": 6, "n_warm": 64, "n_signal": 800, "n_cycles": 1,
                      "x_amp_v": 0.4, "t_first_s": pytest.approx(START, abs=1e-15)}


@pytest.mark.parametrize("name", ["sine_run_garbled.log", "sine_run_late.log"])
def test_garbled_deck_log_fails(tmp_path, name):
    (tmp_path / "run.log").write_text((CASES / name).read_text())
    with pytest.raises((ValueError, bench.BenchError)):
        sine.deck_record(tmp_path)


def test_model_input_is_the_deck_tone_from_zero_phase():
    records = sine.SineRecords(6400.0, 0.4, 928, [1, 2])
    assert records.frequencies() == pytest.approx([6400.0, 6400.0], rel=1e-15)
    assert records.warmup == 0 and records.points == 928


def filter_phase_deg(frequency):
    """Phase of the external filter (differential) against its input."""
    s = 2j * np.pi * frequency
    shunt = 1 / (1 / 32.0 + s * (40e-9 + 15e-9))
    return math.degrees(np.angle(shunt / (shunt + 1.0 + s * 180e-6)))


def write_run(folder, load, record):
    """A run folder whose waveform steps through the given per-period means."""
    folder.mkdir(parents=True)
    (folder / "run.log").write_text((CASES / "sine_run.log").read_text())
    start = record["t_first_s"]
    rows = [(0.0, 0.0), (start - 1e-9, 0.0)]
    for k, level in enumerate(load):
        rows.append((start + k * T, level))
        rows.append((start + (k + 1) * T - 1e-16, level))
    rows.append((start + len(load) * T + 1e-9, 0.0))
    text = " time vload\n" + "".join(" %.15e %.15e\n" % row for row in rows)
    (folder / sine.WAVEFORM).write_text(text)


def test_transistor_side_equal_to_the_model_reads_alike(tmp_path, capsys):
    # the model's own seed-1 load, written as a waveform, must give the same
    # figures on both sides of the table
    (tmp_path / "log").mkdir()
    (tmp_path / "log" / "run.log").write_text((CASES / "sine_run.log").read_text())
    record = sine.deck_record(tmp_path / "log")
    load = sine.model_loads(corners.load("tt"), record, seeds=1)[0]
    folder = tmp_path / "spec" / "sine" / "tt_ncycles_1.0_nsig_800.0_nwarm_64.0"
    write_run(folder, load, record)
    _, transistors, spread = sine.compare(folder, "tt", seeds=2)
    for name, _ in sine.FIGURES:
        assert transistors[name] == pytest.approx(spread[0][name], rel=1e-6, abs=1e-6)
    assert spread[0]["load_amp_v"] == pytest.approx(1.2, rel=0.1)
    assert spread[0]["phase_deg"] == pytest.approx(filter_phase_deg(6400.0), abs=2.0)

    assert sine.main([str(tmp_path), "--corner", "tt", "--seeds", "2"]) == 0
    table = capsys.readouterr().out
    row = next(line for line in table.splitlines() if line.startswith("load_amp_v"))
    assert row.split()[1] == row.split()[2]


def test_run_without_its_waveform_fails(tmp_path, capsys):
    folder = tmp_path / "spec" / "sine" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text((CASES / "sine_run.log").read_text())
    assert sine.main([str(tmp_path), "--corner", "tt"]) != 0
    assert "load_amp_v" not in capsys.readouterr().out


def test_missing_or_doubled_run_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        sine.run_folder(tmp_path, "tt")
    for name in ("tt_nwarm_64.0", "tt_nwarm_128.0"):
        (tmp_path / "spec" / "sine" / name).mkdir(parents=True)
    with pytest.raises(ValueError):
        sine.run_folder(tmp_path, "tt")
    (tmp_path / "spec" / "sine" / "ss_hot").mkdir()
    assert sine.run_folder(tmp_path, "ss_hot").name == "ss_hot"
