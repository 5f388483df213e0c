# ----------------------------------------------------------------------------
# test_measures.py -- corner cases, timing measures and budget spectra
# ----------------------------------------------------------------------------

import math
import os
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import bench  # noqa: E402
import budget  # noqa: E402
import corners  # noqa: E402
import loop  # noqa: E402
import measures  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# ----------------------------------------------------------------------------
# Recorded corners
# ----------------------------------------------------------------------------

# tau_prefilter_t and edge_to_sample_ns as the model bench printed them in the
# run that the case files record (make model-corners at 13ab74a)
PRINTED = {
    "tt": (1.00888, 90.743),
    "ss_hot": (1.32091, 92.7875),
    "ss_cold": (1.25257, 92.8611),
    "ff_cold": (0.750733, 89.0167),
}


@pytest.mark.parametrize("corner", corners.CORNERS)
def test_recorded_corner_matches_its_run(corner):
    params = corners.load(corner)
    tau, edge_to_sample = PRINTED[corner]
    assert params.tau_prefilter() / loop.T == pytest.approx(tau, rel=1e-5)
    assert measures.edge_to_sample_ns(params) == pytest.approx(edge_to_sample, abs=1e-3)
    assert (params.vdd, params.temp) == corners.conditions(corner)


def test_corner_survives_json():
    params = corners.load("ss_hot")
    again = corners.from_json(corners.to_json(params, "test"))
    for name, value in vars(params).items():
        if name == "edges":
            for kind in loop.EDGE_KINDS:
                assert np.array_equal(value[kind], again.edges[kind])
        else:
            assert getattr(again, name) == pytest.approx(value), name


def test_unknown_corner_fails():
    with pytest.raises(ValueError):
        corners.conditions("nokit_corner")
    with pytest.raises(FileNotFoundError):
        corners.load("nokit_corner")


def run_folder(tmp_path, logs):
    (tmp_path / "cells.spice").write_text((CASES / "model_netlist.spice").read_text())
    (tmp_path / "header.spice").write_text(
        "* corner\n.include %s\n" % (CASES / "model_parameters_cap_high.spice"))
    for name, text in logs.items():
        (tmp_path / ("model_%s.log" % name)).write_text(text)
    return tmp_path


def test_run_without_block_logs_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench.recorded_parameters(run_folder(tmp_path, {}), 3.3, 27.0)


def test_run_with_garbled_log_fails(tmp_path):
    logs = {name: "" for name in bench.BLOCK_RUNS}
    logs["prefilter"] = "r_prefilter_ohm = 4.7k\nc_prefilter_f = 4.2e-11\n"
    with pytest.raises(bench.BenchError, match="r_prefilter_ohm"):
        bench.recorded_parameters(run_folder(tmp_path, logs), 3.3, 27.0)


def test_run_with_simulator_error_fails(tmp_path):
    logs = {name: "" for name in bench.BLOCK_RUNS}
    logs["prefilter"] = "Error: no such vector\nr_prefilter_ohm = 4700\n"
    with pytest.raises(bench.BenchError, match="simulator reports"):
        bench.recorded_parameters(run_folder(tmp_path, logs), 3.3, 27.0)


# ----------------------------------------------------------------------------
# Timing variants
# ----------------------------------------------------------------------------

def test_duty_moves_sample_and_p2_only():
    params = corners.load("ss_hot")
    late = measures.variant("ss_hot", "duty", 0.55)
    early = measures.variant("ss_hot", "duty", 0.45)
    assert late.t_a - params.t_a == pytest.approx(9.87e-9)
    assert early.t_a - params.t_a == pytest.approx(-9.68e-9)
    assert late.t_p2 - params.t_p2 == pytest.approx(9.87e-9)
    assert (late.t_launch, late.t_b, late.t_p3) == (params.t_launch, params.t_b, params.t_p3)
    # a corner that drive has not run at both ends takes the mean shift
    tt = corners.load("tt")
    assert measures.variant("tt", "duty", 0.45).t_a - tt.t_a == pytest.approx(-9.66e-9)


def test_locked_sample_follows_launch_not_corner():
    fraction, error = 0.505, 1e-9
    for corner in ("ss_hot", "ff_cold"):
        params = corners.load(corner)
        locked = measures.locked(params, fraction, error)
        assert locked.t_a - locked.t_launch == pytest.approx(fraction * loop.T + error)
        assert locked.t_p2 - locked.t_a == pytest.approx(params.t_p2 - params.t_a)


def test_servo_table_patterns():
    # outp_rise is late (hard) for current out of outp in every recorded corner
    params = corners.load("tt")
    latest = max(float(np.max(params.edges[k])) for k in loop.EDGE_KINDS)
    flat = measures.servo_table(params)
    for kind in loop.EDGE_KINDS:
        assert np.allclose(flat.edges[kind], latest)
    dead = measures.servo_table(params, 0.5, "dead")
    rise = dead.edges["outp_rise"]
    assert rise[loop.SWEEP_MA == 40.0][0] == pytest.approx(latest + 0.5)
    assert rise[loop.SWEEP_MA == -40.0][0] == pytest.approx(latest - 0.5)
    fall = dead.edges["outp_fall"]
    assert fall[loop.SWEEP_MA == -40.0][0] == pytest.approx(latest + 0.5)
    assert fall[loop.SWEEP_MA == 40.0][0] == pytest.approx(latest - 0.5)
    mixed = np.concatenate([measures.servo_table(params, 0.25, "random").edges[k] - latest
                            for k in loop.EDGE_KINDS])
    assert np.allclose(np.abs(mixed), 0.25)
    assert mixed.min() < 0 < mixed.max()
    with pytest.raises(ValueError):
        measures.servo_table(params, 0.5, "sideways")


def test_short_records_keep_odd_tones_in_band():
    assert measures.tone_bins(bench.POINTS) == bench.TONE_BINS
    for bin_index in measures.tone_bins(2 ** 15):
        assert bin_index % 2 == 1 and bin_index >= 5


def outcome(corner, shift, sndr, launch_t=None):
    result = {"sndr_db": sndr,
              "sample_after_launch_t": launch_t if launch_t is not None else shift}
    return {"corner": corner, "kind": "shift", "value": shift, "results": [result]}


@pytest.mark.parametrize("order", [1, -1])
def test_best_shift_picks_highest_in_either_order(order):
    sweep = [outcome("ss_hot", s, 80.0 - abs(s - 2)) for s in measures.SHIFTS_NS][::order]
    assert measures.best_shift(sweep, "ss_hot") == 2


def test_best_shift_at_the_sweep_end_fails():
    sweep = [outcome("ss_hot", s, 80.0 + s) for s in measures.SHIFTS_NS]
    with pytest.raises(ValueError, match="end of the sweep"):
        measures.best_shift(sweep, "ss_hot")


@pytest.mark.parametrize("order", [1, -1])
def test_locked_fraction_keeps_worst_corner_highest(order):
    # two peaked curves 0.02 T apart with unequal heights: the maximin lies
    # where the two curves cross, 0.504 T
    grid = np.linspace(0.45, 0.55, 41)
    sweep = [outcome("a", i, 90 - 500 * abs(x - 0.49), x) for i, x in enumerate(grid)]
    sweep += [outcome("b", i, 86 - 500 * abs(x - 0.51), x) for i, x in enumerate(grid)]
    fraction = measures.locked_fraction(sweep[::order], ["a", "b"])
    assert fraction == pytest.approx(0.504, abs=0.0015)


# ----------------------------------------------------------------------------
# Loop additions: edge jitter and ripple frequency per record
# ----------------------------------------------------------------------------

def test_edge_jitter_statistics(monkeypatch):
    params = loop.Parameters(ktc=False, offset_x=0.0)
    seen = []
    original = loop.LaunchWindow.advance

    def spy(self, state, before, after, times):
        seen.append(np.array(times))
        return original(self, state, before, after, times)

    monkeypatch.setattr(loop.LaunchWindow, "advance", spy)
    points, sigma = 4096, 0.3e-9
    records = loop.Records([5, 5], 0.2, points, fixed_edges=True, warmup=0,
                           edge_jitter=[0.0, sigma])
    loop.simulate(params, records)
    times = np.array(seen) - params.t_launch - params.mean_edge()
    assert np.all(np.abs(times[:, 0, :]) < 1e-15)
    error = times[:, 1, :]
    assert error.std() == pytest.approx(sigma, rel=0.03)
    assert abs(error.mean()) < 0.05 * sigma
    assert abs(np.corrcoef(error[:, 0], error[:, 1])[0, 1]) < 0.05


def test_zero_jitter_leaves_records_unchanged():
    params = loop.Parameters(ktc=False)
    plain = loop.Records([5], 0.2, 1024, warmup=64)
    zero = loop.Records([5], 0.2, 1024, warmup=64, edge_jitter=0.0)
    assert np.array_equal(loop.simulate(params, plain)["load"],
                          loop.simulate(params, zero)["load"])


def test_jitter_beyond_two_ns_is_refused():
    with pytest.raises(ValueError):
        loop.Records([5], 0.2, 1024, edge_jitter=3e-9)


def test_ripple_frequency_per_record(monkeypatch):
    # with equal on-resistances the high side's source is VDDP itself
    params = loop.Parameters(ktc=False, offset_x=0.0, ron_p=0.9, ron_n=0.9)
    seen = []
    original = loop.LaunchWindow.advance

    def spy(self, state, before, after, times):
        seen.append(np.max(before, axis=1))
        return original(self, state, before, after, times)

    monkeypatch.setattr(loop.LaunchWindow, "advance", spy)
    frequencies = np.array([625.0, 2500.0])
    records = loop.Records([5, 5], 0.1, 2048, ripple=[0.1, 0.05], ripple_hz=frequencies,
                           warmup=16)
    loop.simulate(params, records)
    start = (np.arange(len(seen)) - 16)[:, None] * loop.T
    expected = params.vddp + np.array([0.1, 0.05]) * np.sin(2 * np.pi * frequencies * start)
    assert np.allclose(np.array(seen), expected, atol=1e-12)


# ----------------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------------

def test_split_powers_known_answer():
    points = 2 ** 18
    n = np.arange(points)
    rng = np.random.default_rng(3)
    sigma = 1e-4
    record = (np.sin(2 * np.pi * 101 * n / points)
              + 1e-4 * np.sin(2 * np.pi * 303 * n / points + 0.4)
              + sigma * rng.standard_normal(points))
    signal, harmonic, noise = budget.split_powers(record, 101)
    assert 10 * math.log10(harmonic / signal) == pytest.approx(-80.0, abs=0.2)
    bins = np.arange(points // 2 + 1) * loop.FS / points
    in_band = np.count_nonzero((bins >= loop.BAND[0]) & (bins <= loop.BAND[1]))
    expected = (sigma ** 2 * (in_band - 7) / (points / 2)) / 0.5
    assert noise / signal == pytest.approx(expected, rel=0.05)


def test_split_powers_rejects_tone_out_of_band():
    with pytest.raises(ValueError):
        budget.split_powers(np.sin(np.arange(4096)), 2000)
    with pytest.raises(ValueError):
        budget.split_powers(np.full(4096, np.nan), 5)


def test_sources_switch_one_thing_each():
    params = corners.load("ss_hot")
    ideal, options = budget.with_source(params, "ideal")
    assert options == {"fixed_edges": True, "ripple": 0.0}
    assert (ideal.ron_p, ideal.offset_x, ideal.r_filter, ideal.ktc) == (0.0, 0.0, 0.0, False)
    assert ideal.tau_prefilter() == params.tau_prefilter()
    ron, _ = budget.with_source(params, "ron")
    assert (ron.ron_p, ron.ron_n, ron.offset_x) == (params.ron_p, params.ron_n, 0.0)
    _, options = budget.with_source(params, "edges")
    assert options["fixed_edges"] is False
    _, options = budget.with_source(params, "ripple")
    assert options["ripple"] == budget.RIPPLE_V
    full, options = budget.with_source(params, "all")
    assert full is params and options["fixed_edges"] is False
    with pytest.raises(ValueError):
        budget.with_source(params, "cosmic rays")


@pytest.mark.parametrize("order", [1, -1])
def test_share_reads_a_bound_below_resolution(order):
    reference = np.array([1.0, 1.2, 0.9, 1.1][::order])
    clear = budget.share(reference + 1.0, reference, 100.0)
    assert clear[0] == pytest.approx(10 * math.log10(1.0 / 100.0))
    assert clear[2] is False
    noisy = budget.share(reference + np.array([0.5, -0.5, 0.4, -0.4][::order]), reference,
                         100.0)
    assert noisy[2]
    assert noisy[0] == pytest.approx(noisy[1])


def test_noise_sources_run_scaled():
    params = corners.load("ss_hot")
    ktc_only = measures.replace(params, noise_inband=0.0, noise_folded=0.0).noise_x()
    scaled, _ = budget.with_source(params, "ktc")
    assert scaled.noise_x() == pytest.approx(budget.NOISE_SCALE * ktc_only, rel=1e-9)
    ota_only = measures.replace(params, ktc=False).noise_x()
    scaled, _ = budget.with_source(params, "ota_noise")
    assert scaled.noise_x() == pytest.approx(budget.NOISE_SCALE * ota_only, rel=1e-9)
