# ----------------------------------------------------------------------------
# test_driver_meas.py -- known answers for the whole-driver window figures
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

import spice_case

T_FROM, T_TO = 26e-6, 51e-6


def run_case(folder, replace=()):
    return spice_case.run_case("driver_meas_case.sp", "driver_meas.inc", folder, replace)[0]


def window_average(function, weighted):
    t = np.linspace(T_FROM, T_TO, 200001)
    weight = 0.5 - 0.5 * np.cos(2 * np.pi * (t - T_FROM) / (T_TO - T_FROM)) if weighted else np.ones_like(t)
    return np.trapezoid(function(t) * weight, t) / np.trapezoid(weight, t)


def load(t):
    return 1.2 + 0.05 * np.sin(2 * np.pi * 100e3 * t)


def test_load_figures_against_known_signal(tmp_path):
    figures = run_case(tmp_path)
    dc = window_average(load, weighted=True)
    plain = window_average(load, weighted=False)
    power = window_average(lambda t: load(t) ** 2, weighted=True) / 32
    assert figures["vload_dc_v"] == pytest.approx(dc, abs=2e-5)
    assert figures["vload_plain_v"] == pytest.approx(plain, abs=2e-5)
    assert abs(plain - 1.2) > 4e-3  # 2.5 ripple periods move the plain mean
    assert figures["p_load_steady_w"] == pytest.approx(power, rel=1e-4)


def test_supply_power_less_stored_energy(tmp_path):
    figures = run_case(tmp_path)

    def energy(i, t):
        ripple = 0.025 * math.sin(2 * math.pi * 100e3 * t)
        fp, fn = 1.65 + 0.6 + ripple, 1.65 - 0.6 - ripple
        return (0.5 * 90e-6 * 2 * i ** 2 + 0.5 * 80e-9 * (fp ** 2 + fn ** 2)
                + 0.5 * 15e-9 * (fp - fn) ** 2)

    stored = (energy(20e-3, T_TO) - energy(10e-3, T_FROM)) / (T_TO - T_FROM)
    assert stored > 0.5e-3
    assert figures["p_supply_w"] == pytest.approx(6.6e-3 - stored, rel=1e-3)


@pytest.mark.parametrize("up, down", [("30m", "10m"), ("10m", "30m")])
def test_common_mode_excursion_takes_the_worse_side(tmp_path, up, down):
    figures = run_case(tmp_path, [(".param cm_up   = 30m", ".param cm_up   = " + up),
                                  (".param cm_down = 10m", ".param cm_down = " + down)])
    assert figures["cm_exc_v"] == pytest.approx(0.030, abs=2e-4)


def test_missing_inductor_current_gives_no_figures(tmp_path):
    figures = run_case(tmp_path, [("vln    outn   ln    0\n", "rvln   outn   ln    0.001\n")])
    assert "p_supply_w" not in figures
