# ----------------------------------------------------------------------------
# volt_seconds.py -- dead-time error at the load against the loop
# ----------------------------------------------------------------------------
"""Dead-time error that the sampled prefilter leaves at the load.

During the dead time the load current holds the bridge node at the rail it
came from, so with current out of the bridge (i > 0) each rising differential
edge is late by the dead time, and with i < 0 each falling edge is. The load
receives the volt-seconds of every period, while the loop sees the prefilter
only at its sampling instants. The record printed here is the SNDR of both.
"""

import argparse
import math

import numpy as np

import coefficients as loop


def simulate(u, dead_time, feedback="rc", tau=1.0, edge=loop.EDGE,
             sample_a=loop.SAMPLE_A, coefficients=loop.COEFFICIENTS):
    """Loop with dead time; return the bridge sequence and its volt-seconds.

    feedback "rc" samples the RC prefilter at sample_a (and sample 1 for the
    comparator path); "boxcar" feeds back the exact average of each period.
    dead_time is in units of T. Returns (v, load) where load[n] is the mean
    bridge voltage over period n, normalised to VDD.
    """
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or u.size == 0 or not np.all(np.isfinite(u)):
        raise ValueError("input must be a non-empty finite sequence")
    if feedback not in ("rc", "boxcar"):
        raise ValueError("feedback is rc or boxcar")
    if not 0 <= dead_time < sample_a - edge or tau <= 0:
        raise ValueError("need 0 <= dead_time < sample_a - edge and tau > 0")
    c1, c2, g = coefficients["c1"], coefficients["c2"], coefficients["g"]
    kd, k1, k2, kp = (coefficients[name] for name in ("kd", "k1", "k2", "kp"))

    count = u.size
    v_out = np.empty(count)
    load = np.empty(count)
    i1 = i2 = prefilter = 0.0
    v_old = v_new = 1.0
    for n in range(count):
        # load current follows the signal: late edge on the side it holds
        current = u[n]
        late = (v_new > v_old and current > 0) or (v_new < v_old and current < 0)
        t_edge = edge + (dead_time if late else 0.0)

        load[n] = v_new + (v_old - v_new) * t_edge
        prefilter = v_old + (prefilter - v_old) * math.exp(-t_edge / tau)
        prefilter = v_new + (prefilter - v_new) * math.exp(-(sample_a - t_edge) / tau)
        pa = prefilter
        prefilter = v_new + (prefilter - v_new) * math.exp(-(1.0 - sample_a) / tau)
        pb = prefilter
        if feedback == "boxcar":
            pa = pb = load[n]

        i1_next = i1 + c1 * (u[n] - pa) - g * i2
        i2_next = i2 + c2 * i1
        decision = kd * u[n] + k1 * i1_next + k2 * i2_next - kp * pb
        v_old, v_new = v_new, (1.0 if decision >= 0 else -1.0)
        i1, i2 = i1_next, i2_next
        v_out[n] = v_new
    return v_out, load


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--points", type=int, default=2 ** 16)
    parser.add_argument("--dead-time-ns", type=float, default=5.0)
    args = parser.parse_args()

    count = args.points
    frequency = loop.coherent_tone(1e3, count)
    u = 0.5 * loop.GAIN * loop.FULL_SCALE / 3.3 * np.sin(
        2 * np.pi * frequency * np.arange(count) * loop.T)
    dead_time = args.dead_time_ns * 1e-9 / loop.T

    print("# -6 dBFS, 1 kHz, %d points, dead time %.1f ns" % (count, args.dead_time_ns))
    print("%-8s %-8s %12s %12s" % ("tau/T", "feedback", "sndr_load_db", "sndr_nodt_db"))
    for tau in (1.0, 1.3):
        for feedback in ("rc", "boxcar"):
            _, load = simulate(u, dead_time, feedback, tau=tau)
            _, clean = simulate(u, 0.0, feedback, tau=tau)
            print("%-8.2f %-8s %12.1f %12.1f" % (tau, feedback,
                  loop.sndr_db(load, frequency), loop.sndr_db(clean, frequency)))


if __name__ == "__main__":
    main()
