# ----------------------------------------------------------------------------
# test_agree.py -- window and difference of the agreement bench
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import agree  # noqa: E402


def test_window_takes_the_last_128_periods():
    load = np.concatenate([np.full(128, 5.0), np.full(128, -1.2)])
    assert agree.window_mean(load) == pytest.approx(-1.2, abs=1e-12)


def test_window_weights_the_middle():
    # a step in the middle of the window reads as the Hann mean of both levels
    load = np.concatenate([np.zeros(128), np.zeros(64), np.ones(64)])
    assert agree.window_mean(load) == pytest.approx(0.5, abs=1e-12)
    ramp = np.concatenate([np.zeros(128), np.linspace(0.0, 1.0, 128)])
    assert agree.window_mean(ramp) == pytest.approx(0.5, abs=1e-3)


def test_error_is_signed_in_percent_of_full_scale():
    difference, worst = agree.error_pct([1.224, 0.0], [1.2, 0.012])
    assert difference == pytest.approx([1.0, -0.5])
    assert worst == pytest.approx(1.0)


def test_worst_difference_in_both_orders():
    _, first = agree.error_pct([0.0, 0.024, 0.0], [0.0, 0.0, -0.048])
    _, second = agree.error_pct([0.0, 0.0, 0.024], [-0.048, 0.0, 0.0])
    assert first == pytest.approx(2.0)
    assert second == pytest.approx(2.0)


def test_garbled_figures_fail():
    with pytest.raises(ValueError):
        agree.window_mean(np.zeros(100))
    with pytest.raises(ValueError):
        agree.window_mean(np.full(256, np.nan))
    with pytest.raises(ValueError):
        agree.error_pct([1.0, 2.0], [1.0])
    with pytest.raises(ValueError):
        agree.error_pct([float("inf")], [1.0])


def test_bench_without_its_environment_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, os.path.join(os.path.dirname(agree.__file__),
                                                          "agree.py")],
                            capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "error_pct" not in result.stdout
