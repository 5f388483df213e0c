# ----------------------------------------------------------------------------
# test_volt_seconds.py -- known answers for the dead-time check
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import coefficients as loop  # noqa: E402
import volt_seconds  # noqa: E402

DEAD_TIME = 5e-9 / loop.T


def test_boxcar_feedback_removes_dead_time_error():
    for level in (0.3, -0.3):
        _, load = volt_seconds.simulate(np.full(8192, level), DEAD_TIME, "boxcar")
        assert load[2048:].mean() == pytest.approx(level, abs=1e-3)


def test_rc_feedback_leaves_error_of_known_sign():
    # with the first cut's sample 65 ns after the edge, the single sample weights
    # an edge by more than one, so the loop over-corrects: the load lands beyond
    # the input, on the input's side
    for level in (0.3, -0.3):
        _, load = volt_seconds.simulate(np.full(8192, level), DEAD_TIME, "rc",
                                        edge=30e-9 / loop.T, sample_a=95e-9 / loop.T)
        residual = load[2048:].mean() - level
        assert np.sign(residual) == np.sign(level)
        assert 1e-3 < abs(residual) < 2 * 2 * DEAD_TIME


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        volt_seconds.simulate([0.1, float("inf")], DEAD_TIME)
    with pytest.raises(ValueError):
        volt_seconds.simulate([0.1] * 8, DEAD_TIME, "ideal")
    with pytest.raises(ValueError):
        volt_seconds.simulate([0.1] * 8, 0.9)
