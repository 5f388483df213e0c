# ----------------------------------------------------------------------------
# test_loop.py -- known answers for the loop model
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import loop  # noqa: E402


def lfilter(b, a, x):
    """Direct-form filter, a[0] = 1."""
    y = np.zeros(len(x))
    for n in range(len(x)):
        acc = sum(b[k] * x[n - k] for k in range(len(b)) if n - k >= 0)
        acc -= sum(a[k] * y[n - k] for k in range(1, len(a)) if n - k >= 0)
        y[n] = acc
    return y


def ideal_parameters():
    # prefilter of 1 ohm (tau 40 ps), no on-resistance, every edge at one
    # delay, settled transfer, no noise or offset
    return loop.Parameters(
        vdd=3.3, r_prefilter=1.0, ron_p=0.0, ron_n=0.0, ota1_gain=1e12,
        settle_missing=(0.0, 0.0), ktc=False, offset_x=0.0)


# ----------------------------------------------------------------------------
# Ideal loop against its linearised transfer functions
# ----------------------------------------------------------------------------

def test_ideal_loop_follows_textbook_ntf_exactly():
    params = ideal_parameters()
    k = params.coefficients()
    points = 3000
    records = loop.Records([5], 0.3, points, fixed_edges=True, warmup=0)
    result = loop.simulate(params, records)
    bits, decision = result["v"][0], result["d"][0]

    n = np.arange(points)
    omega = 2 * np.pi * records.frequencies()[0]
    ua = params.gain() * 0.3 * np.sin(omega * (n * loop.T + params.t_a)) / params.vdd
    ub = params.gain() * 0.3 * np.sin(omega * (n * loop.T + params.t_b)) / params.vdd

    # e = v - d with unit quantizer gain; the first decision also sees the
    # reset state of the bridge (-1) through -kp
    error = bits - decision
    error[0] += k["kp"]
    c1, c2, g, kd, k1, k2, kp = (k[name] for name in ("c1", "c2", "g", "kd", "k1", "k2", "kp"))
    a = [1.0, kp - 2 + c1 * k1, 1 + g * c2 - 2 * kp - c1 * k1 + c1 * k2 * c2,
         kp * (1 + g * c2)]
    ntf = [1.0, -2.0, 1 + g * c2]
    from_a = [0.0, c1 * k1, c1 * (k2 * c2 - k1)]
    from_b = [kd, -2 * kd, kd * (1 + g * c2)]
    expected = lfilter(ntf, a, error) + lfilter(from_a, a, ua) + lfilter(from_b, a, ub)
    assert np.max(np.abs(expected - bits)) < 1e-8

    # the NTF has its zero pair at the resonator frequency and a gain of one
    # to four out of band
    def magnitude(omega):
        w = np.exp(-1j * omega)
        return abs(np.polyval(ntf[::-1], w) / np.polyval(a[::-1], w))

    omega_zero = math.sqrt(g * c2)
    assert magnitude(omega_zero) < 1e-3 * magnitude(np.pi)
    assert magnitude(omega_zero) < 0.05 * magnitude(omega_zero / 2)
    assert 1.0 < magnitude(np.pi) < 4.0


def test_ideal_loop_load_follows_gain():
    # with the ideal bridge the load carries Cs/Cfb times the input, less the
    # filter's own loss at the tone
    params = ideal_parameters()
    points = 2 ** 14
    records = loop.Records([3], 0.2, points, fixed_edges=True, warmup=1024)
    load = loop.simulate(params, records)["load"][0]
    n = np.arange(points)
    phase = 2 * np.pi * 3 * n / points
    amplitude = 2 * math.hypot(load @ np.sin(phase), load @ np.cos(phase)) / points
    divider = params.r_load / (params.r_load + 2 * params.r_filter)
    assert amplitude == pytest.approx(0.2 * params.gain() * divider, rel=2e-3)


# ----------------------------------------------------------------------------
# Charge that Cfb draws from the prefilter
# ----------------------------------------------------------------------------

def droop(params):
    """Sample over bridge voltage of the prefilter in periodic steady state,
    with Cfb's charge drawn at t_fb and Cfb tied to the node until t_a."""
    c, c_load, r = params.c_prefilter, params.cfb_load, params.r_prefilter
    share = c_load / (c + c_load)
    tied = params.t_a - params.t_fb
    open_ = math.exp(-(loop.T - tied) / (r * c))
    joined = math.exp(-tied / (r * (c + c_load)))
    return ((1 - share * joined - (1 - share) * open_ * joined)
            / (1 - (1 - share) * open_ * joined))


@pytest.mark.parametrize("t_fb, t_p2", [(8e-9, 109e-9), (20e-9, 109e-9),
                                        (60e-9, 109e-9), (104e-9, 100e-9)])
def test_dc_gain_follows_the_charge_drawn_by_cfb(t_fb, t_p2):
    # before lnch, inside the edge span, later in the launch window, and
    # after p2: the loop holds the sample at Cs/Cfb x, so the bridge and the
    # load carry that over the prefilter's droop
    params = loop.Parameters(
        vdd=3.3, ron_p=0.0, ron_n=0.0, ota1_gain=1e12, settle_missing=(0.0, 0.0),
        ktc=False, offset_x=0.0, cp=1e-18, cfb_load=4.4e-12, t_fb=t_fb, t_p2=t_p2)
    x = 0.3
    records = loop.Records([5], 0.0, 4096, fixed_edges=True, warmup=2048, dc=x)
    load = loop.simulate(params, records)["load"][0].mean()
    divider = params.r_load / (params.r_load + 2 * params.r_filter)
    expected = x * params.gain() * divider / droop(params)
    assert droop(params) < 0.93
    assert load == pytest.approx(expected, rel=2e-3)


def test_launch_window_with_cfb_joining_against_steps():
    # edges on both sides of the join; the same interval stepped through the
    # plant with the join as its own event
    params = loop.Parameters(ron_p=0.7, ron_n=0.9, cfb_load=4.2e-12)
    plant = loop.Plant(params)
    start, end, join = 12e-9, 108e-9, 16.5e-9
    window = loop.LaunchWindow(plant, "p3", start, end, join=join)
    rng = np.random.default_rng(3)
    state = rng.normal(1.65, 0.5, (2, 7))
    state[:, 0:2] = rng.normal(0.0, 0.03, (2, 2))
    before = np.array([[3.3, 0.0], [0.0, 3.3]])
    after = before[:, ::-1].copy()
    times = np.array([[14.2e-9, 19.7e-9], [21.0e-9, 15.1e-9]])
    shorted = np.array([1.6, 1.7])
    result = window.advance(state, before, after, times) + window.joined(shorted)

    expected = np.empty_like(state)
    for row in range(2):
        marks = sorted([(times[row, 0], "p"), (times[row, 1], "n"), (join, "join")])
        now, phase = start, "open"
        x, source = state[row:row + 1], before[row:row + 1].copy()
        for time, mark in marks:
            x = plant.advance(x, source, phase, time - now)
            now = time
            if mark == "join":
                x = plant.join(x, shorted[row:row + 1])
                phase = "p3"
            else:
                side = 0 if mark == "p" else 1
                source[0, side] = after[row, side]
        expected[row] = plant.advance(x, source, phase, end - now)[0]
    assert np.allclose(result, expected, rtol=0, atol=1e-9)


# ----------------------------------------------------------------------------
# SNDR routine
# ----------------------------------------------------------------------------

def test_sndr_of_sine_with_known_noise():
    points = 2 ** 17
    rng = np.random.default_rng(7)
    n = np.arange(points)
    amplitude, sigma = 1.0, 1e-3
    record = amplitude * np.sin(2 * np.pi * 25 * n / points + 0.3)
    record = record + sigma * rng.standard_normal(points)
    bins = np.arange(points // 2 + 1) * loop.FS / points
    in_band = np.count_nonzero((bins >= loop.BAND[0]) & (bins <= loop.BAND[1])) - 7
    expected = 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * in_band / (points / 2)))
    assert loop.sndr_db(record, 25) == pytest.approx(expected, abs=0.3)


def test_sndr_of_sine_with_known_harmonic():
    points = 2 ** 15
    n = np.arange(points)
    record = np.sin(2 * np.pi * 7 * n / points) + 1e-4 * np.sin(2 * np.pi * 21 * n / points)
    assert loop.sndr_db(record, 7) == pytest.approx(80.0, abs=0.01)


def test_sndr_rejects_bad_records():
    with pytest.raises(ValueError):
        loop.sndr_db(np.full(1024, np.nan), 5)
    with pytest.raises(ValueError):
        loop.sndr_db(np.sin(np.arange(4096)), 2000)


def test_ripple_amplitude_beside_a_tone():
    points = 2 ** 17
    n = np.arange(points)
    f0 = 25 * loop.FS / points
    record = (1.2 * np.sin(2 * np.pi * 25 * n / points)
              + 1e-5 * np.sin(2 * np.pi * (f0 + 217.0) * n / loop.FS))
    found = loop.tone_amplitude(record, f0 + 217.0, remove_bins=[25])
    assert found == pytest.approx(1e-5, rel=0.02)
    assert loop.tone_amplitude(record, f0 - 217.0, remove_bins=[25]) < 1e-6


# ----------------------------------------------------------------------------
# Edge model
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("distance", [0.25, 0.47, 0.75])
def test_edge_weight_against_hand_calculation(distance):
    # outp rises once and falls once a period; moving the rise by dt moves
    # the prefilter's settled sample by W VDD dt / T
    params = loop.Parameters(ron_p=0.0, ron_n=0.0)
    plant = loop.Plant(params)
    tau = params.tau_prefilter()
    rise, fall = loop.LaunchWindow(plant, "open", 10e-9, 30e-9), \
        loop.LaunchWindow(plant, "open", 175e-9, 195e-9)
    shift = 1e-9
    t_rise = 15e-9 + np.array([[-shift / 2, 0.0], [shift / 2, 0.0]])
    t_fall = np.full((2, 2), 180e-9)
    t_sample = 15e-9 + distance * loop.T
    low = np.zeros((2, 2))
    high = np.array([[params.vddp, 0.0]] * 2)
    state = np.zeros((2, 7))
    for _ in range(80):
        state = plant.advance(state, low, "open", 10e-9)
        state = rise.advance(state, low, high, t_rise)
        state = plant.advance(state, high, "open", t_sample - 30e-9)
        sample = state[:, 4].copy()
        state = plant.advance(state, high, "open", 175e-9 - t_sample)
        state = fall.advance(state, high, low, t_fall)
        state = plant.advance(state, low, "open", loop.T - 195e-9)
    measured = -(sample[1] - sample[0]) * loop.T / (params.vddp * shift)
    expected = loop.weight(distance * loop.T, tau)
    assert measured == pytest.approx(expected, rel=2e-3)


def test_edge_delay_uses_signed_current():
    table = {kind: np.linspace(1.0, 10.0, loop.SWEEP_MA.size) for kind in loop.EDGE_KINDS}
    table["outn_fall"] = table["outn_fall"][::-1].copy()
    params = loop.Parameters(edges=table)
    assert params.edge_delay("outp_rise", 40e-3) == pytest.approx(10e-9)
    assert params.edge_delay("outp_rise", -40e-3) == pytest.approx(1e-9)
    assert params.edge_delay("outn_fall", 40e-3) == pytest.approx(1e-9)
    assert params.edge_delay("outp_rise", 0.0) == pytest.approx(5.5e-9)
    assert params.edge_delay("outp_rise", 1.0) == pytest.approx(10e-9)


@pytest.mark.parametrize("t_a", [40e-9, 180e-9])
def test_hard_edges_leave_one_minus_w_at_the_load(t_a):
    # Edges that wait for their switch (a rise with current out of the node, a
    # fall with current into it) are 1.5 ns late and the others 1.5 ns early
    # against the fixed-edge records. The load loses 4 VDD 1.5 ns per toggle
    # against the sign of the current, of which the loop returns W, so the
    # tone at the load moves by (4/pi) (1 - W) 4 VDD 1.5 ns (toggles per T).
    hard = np.where(loop.SWEEP_MA > 0, 8.0, 5.0)
    soft = np.where(loop.SWEEP_MA > 0, 5.0, 8.0)
    table = {"outp_rise": hard, "outp_fall": soft, "outn_rise": soft, "outn_fall": hard}
    params = loop.Parameters(edges=table, ktc=False, offset_x=0.0, ron_p=0.0, ron_n=0.0,
                             t_a=t_a)
    points = 2 ** 13
    records = loop.Records([1, 1], 0.25, points, fixed_edges=[False, True], warmup=2048)
    result = loop.simulate(params, records)
    n = np.arange(points)
    phase = 2 * np.pi * n / points
    amplitudes = [result["load"][row] @ np.sin(phase) * 2 / points for row in (0, 1)]
    toggles = np.count_nonzero(np.diff(result["v"][0]) > 0) / points
    x = t_a - params.t_launch - 6.5e-9
    w = loop.weight(x, params.tau_prefilter())
    expected = (4 / np.pi) * (1 - w) * 4 * params.vddp * 1.5e-9 * toggles / loop.T
    assert (amplitudes[0] - amplitudes[1]) / -expected == pytest.approx(1.0, abs=0.4)
