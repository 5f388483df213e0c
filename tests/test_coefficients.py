# ----------------------------------------------------------------------------
# test_coefficients.py -- known answers for the behavioural loop
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import coefficients as loop  # noqa: E402


def test_sndr_of_sine_in_known_white_noise():
    count = 2 ** 15
    frequency = loop.coherent_tone(1e3, count)
    n = np.arange(count)
    amplitude, sigma = 0.5, 1e-3
    noise = np.random.default_rng(7).normal(0.0, sigma, count)
    record = amplitude * np.sin(2 * np.pi * frequency * n * loop.T) + noise

    band_share = (loop.BAND[1] - loop.BAND[0]) / (loop.FS / 2)
    expected = 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * band_share))
    assert loop.sndr_db(record, frequency) == pytest.approx(expected, abs=0.6)


def test_loop_follows_dc_input_in_sign_and_size():
    for level in (0.3, -0.3, 0.1):
        v, _, _, _ = loop.simulate(np.full(4096, level))
        assert v[1024:].mean() == pytest.approx(level, abs=0.005)


def test_loop_shapes_noise_out_of_band():
    count = 2 ** 15
    frequency = loop.coherent_tone(1e3, count)
    u = 0.36 * np.sin(2 * np.pi * frequency * np.arange(count) * loop.T)
    v, _, _, _ = loop.simulate(u, tau=1.0)
    assert 80 < loop.sndr_db(v, frequency) < 100


def test_capacitor_values_follow_the_scaling():
    caps = loop.capacitors()
    assert caps["cs"] / caps["cfb"] == pytest.approx(51 / 18)
    assert caps["cfb"] == pytest.approx(3.6e-12)
    assert caps["ci1"] == pytest.approx(45e-12)
    assert caps["ci2"] == pytest.approx(3.0e-12)
    assert caps["cp"] == pytest.approx(40e-15)
    assert caps["c2"] / caps["cp"] == pytest.approx((5.0 / 0.2) / 0.6)
    assert caps["c1"] == pytest.approx(889e-15, rel=1e-3)


def test_plan_coefficients_cycle_where_the_slow_corner_did():
    levels = (0.3, 0.5, 0.7, 0.9)
    assert any(loop.limit_cycle(level, loop.PLAN_COEFFICIENTS, 1.26, 0.75) for level in levels)
    assert not any(loop.limit_cycle(level, loop.COEFFICIENTS, 1.26, 0.75) for level in levels)


def test_chosen_coefficients_settle_over_the_corners():
    for tau in (0.76, 1.0, 1.33):
        for level in (0.2, 0.4, 0.6, 0.8, 0.9):
            assert not loop.limit_cycle(level, tau=tau, alpha=0.75), (tau, level)


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        loop.simulate([0.1, float("nan"), 0.2])
    with pytest.raises(ValueError):
        loop.simulate([])
    with pytest.raises(ValueError):
        loop.simulate([0.1] * 10, tau=0)
    with pytest.raises(ValueError):
        loop.simulate([0.1] * 10, alpha=0)
    with pytest.raises(ValueError):
        loop.limit_cycle(1.2)
    with pytest.raises(ValueError):
        loop.sndr_db(np.zeros(16), 1e3)
    with pytest.raises(ValueError):
        loop.sndr_db(np.ones(4096), 50e3)
