# ----------------------------------------------------------------------------
# coefficients.py -- behavioural loop, coefficients and capacitor ratios
# ----------------------------------------------------------------------------
"""Behavioural second-order loop of calmloop and the capacitor sizes it sets.

The loop is the one of the architecture (normalised to VDD):

    i1[n+1] = i1[n] + c1 (u[n] - pa[n]) - g i2[n]
    i2[n+1] = i2[n] + c2 i1[n]
    v[n+1]  = sgn(kd u[n] + k1 i1[n+1] + k2 i2[n+1] - kp pb[n])

with u = 3 x / VDD, v = +1 or -1 for +VDD or -VDD across the bridge, and the
prefilter an exact first-order RC between the bridge edge and the two
sampling instants pa (end of p3, Cs and Cfb) and pb (end of p2, summing caps).
The comparator sees only the part alpha of the p4 transfer that has settled
when it decides, k1 (i1[n] + alpha (i1[n+1] - i1[n])).
"""

import argparse
import math

import numpy as np

# ----------------------------------------------------------------------------
# Clocking and loop constants
# ----------------------------------------------------------------------------

FS = 5.12e6
T = 1.0 / FS
OSR = 128
BAND = (20.0, 20e3)
GAIN = 3.0
FULL_SCALE = 0.8

# c1 = Cfb / (SCALE_I1 Ci1) with 18 units of 0.2 pF and a 45 pF plate.
# k1, k2 and kp keep the loop out of limit cycles after an en release from
# tau = 0.76 T to 1.33 T with alpha down to 0.75 (stability_table). The
# plan's 4.8, 8.5 and 0.9 cycled at tau = 1.26 T and alpha = 0.85, as the
# transistors did at the slow cold corner.
COEFFICIENTS = {
    "c1": 3.6 / (0.3 * 45.0),
    "c2": 0.25,
    "g": 8e-4,
    "kd": 2.2,
    "k1": 4.0,
    "k2": 5.0,
    "kp": 0.6,
}
PLAN_COEFFICIENTS = dict(COEFFICIENTS, k1=4.8, k2=8.5, kp=0.9)

# sampling instants from the start of a period (clk rising edge), in T
EDGE = 20e-9 / T
SAMPLE_A = 112e-9 / T

# ----------------------------------------------------------------------------
# Physical scaling
# ----------------------------------------------------------------------------

# 51 to 18 units: the drive bench at tt gave 3.116 V/V at the load with 50 to 17
CS = 10.2e-12
CS_OVER_CFB = 51.0 / 18.0
SCALE_I1 = 0.3
SCALE_I2 = 0.2
CS2 = 0.5e-12
CP_UNIT = 40e-15


def simulate(u, coefficients=COEFFICIENTS, tau=1.0, edge=EDGE, sample_a=SAMPLE_A,
             alpha=1.0, start=0.0):
    """Run the loop over the input sequence u; return v, i1, i2, pa.

    start is the bridge level held before the first period, with the
    prefilter charged to it (-1 after an en release with the bridge low).
    """
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or u.size == 0 or not np.all(np.isfinite(u)):
        raise ValueError("input must be a non-empty finite sequence")
    if tau <= 0 or not 0 < edge < sample_a < 1:
        raise ValueError("need tau > 0 and 0 < edge < sample_a < 1 (in T)")
    if not 0 < alpha <= 1 or abs(start) > 1:
        raise ValueError("need 0 < alpha <= 1 and a start level within +-1")
    c1, c2, g = coefficients["c1"], coefficients["c2"], coefficients["g"]
    kd, k1, k2, kp = (coefficients[name] for name in ("kd", "k1", "k2", "kp"))

    decay_edge = math.exp(-edge / tau)
    decay_a = math.exp(-(sample_a - edge) / tau)
    decay_b = math.exp(-(1.0 - sample_a) / tau)

    count = u.size
    v_out = np.empty(count)
    i1_out = np.empty(count)
    i2_out = np.empty(count)
    pa_out = np.empty(count)
    i1 = i2 = 0.0
    prefilter = start
    v_old = v_new = start if start else 1.0
    for n in range(count):
        prefilter = v_old + (prefilter - v_old) * decay_edge
        prefilter = v_new + (prefilter - v_new) * decay_a
        pa = prefilter
        prefilter = v_new + (prefilter - v_new) * decay_b
        pb = prefilter

        i1_next = i1 + c1 * (u[n] - pa) - g * i2
        i2_next = i2 + c2 * i1
        seen = i1 + alpha * (i1_next - i1)
        decision = kd * u[n] + k1 * seen + k2 * i2_next - kp * pb
        v_old, v_new = v_new, (1.0 if decision >= 0 else -1.0)
        i1, i2 = i1_next, i2_next

        v_out[n], i1_out[n], i2_out[n], pa_out[n] = v_new, i1, i2, pa
    return v_out, i1_out, i2_out, pa_out


def limit_cycle(u_level, coefficients=COEFFICIENTS, tau=1.0, alpha=1.0, periods=1500):
    """True if the loop, released with the prefilter at -1, still cycles.

    A cycle shows as a run of four or more bits against the sign of a
    positive input in the second half of the record, where a working loop at
    0.2 to 0.9 of full scale gives single minority bits, or as i2 beyond 0.7.
    """
    if not 0 < u_level < 1:
        raise ValueError("input level must lie in (0, 1)")
    v, _, i2, _ = simulate(np.full(periods, u_level), coefficients, tau=tau,
                           alpha=alpha, start=-1.0)
    half = periods // 2
    run = longest = 0
    for bit in v[half:]:
        run = run + 1 if bit < 0 else 0
        longest = max(longest, run)
    return longest >= 4 or abs(i2[half:]).max() > 0.7


def stability_table(coefficients=COEFFICIENTS, taus=(0.76, 1.0, 1.33, 1.5),
                    alphas=(1.0, 0.8, 0.65), levels=(0.2, 0.4, 0.6, 0.8, 0.9)):
    """Count of input levels that cycle, for each (tau, alpha)."""
    return {(tau, alpha): sum(limit_cycle(level, coefficients, tau, alpha) for level in levels)
            for tau in taus for alpha in alphas}


def coherent_tone(frequency, count):
    """Nearest odd-bin frequency to the one asked for, for a coherent record."""
    bin_index = max(1, int(round(frequency * count / FS)) | 1)
    return bin_index * FS / count


def sndr_db(signal, frequency, band=BAND):
    """SNDR of a record in the band, Hann window, signal in +-3 bins."""
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1 or signal.size < 64 or not np.all(np.isfinite(signal)):
        raise ValueError("need a finite record of at least 64 points")
    count = signal.size
    spectrum = np.abs(np.fft.rfft(signal * np.hanning(count))) ** 2
    bins = np.arange(spectrum.size) * FS / count
    tone = int(round(frequency * count / FS))
    if not band[0] <= frequency <= band[1] or tone < 4:
        raise ValueError("tone must lie in the band")
    in_band = (bins >= band[0]) & (bins <= band[1])
    power_signal = spectrum[tone - 3:tone + 4].sum()
    power_rest = spectrum[in_band].sum() - power_signal
    if power_rest <= 0:
        raise ValueError("no noise in the band: record is not a modulator output")
    return 10.0 * math.log10(power_signal / power_rest)


def capacitors(coefficients=COEFFICIENTS):
    """Capacitor values per side, in F, from the coefficients and scaling."""
    cfb = CS / CS_OVER_CFB
    ci1 = cfb / (coefficients["c1"] * SCALE_I1)
    cg = coefficients["g"] * ci1 * SCALE_I1 / SCALE_I2
    ci2 = CS2 * SCALE_I1 / (coefficients["c2"] * SCALE_I2)
    weights = {
        "cx": GAIN * coefficients["kd"],
        "c1": coefficients["k1"] / SCALE_I1,
        "c2": coefficients["k2"] / SCALE_I2,
        "cp": coefficients["kp"],
    }
    unit = CP_UNIT / weights["cp"]
    summing = {name: weight * unit for name, weight in weights.items()}
    return {"cs": CS, "cfb": cfb, "ci1": ci1, "cg": cg, "cs2": CS2, "ci2": ci2, **summing}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--points", type=int, default=2 ** 16)
    args = parser.parse_args()

    count = args.points
    frequency = coherent_tone(1e3, count)
    n = np.arange(count)
    amplitude = 0.5 * GAIN * FULL_SCALE / 3.3

    print("# loop at -6 dBFS, 1 kHz, %d points" % count)
    print("%-8s %10s %10s %10s" % ("tau/T", "sndr_db", "i1_peak", "i2_peak"))
    for tau in (0.76, 1.0, 1.3):
        u = amplitude * np.sin(2 * np.pi * frequency * n * T)
        v, i1, i2, _ = simulate(u, tau=tau)
        print("%-8.2f %10.1f %10.3f %10.3f"
              % (tau, sndr_db(v, frequency), abs(i1).max(), abs(i2).max()))

    print("\n# input levels of 0.2 to 0.9 that cycle after an en release")
    for label, coefficients in (("chosen", COEFFICIENTS), ("plan", PLAN_COEFFICIENTS)):
        table = stability_table(coefficients)
        print("%-7s " % label + " ".join("%4.2f/%4.2f:%d" % (tau, alpha, count)
                                        for (tau, alpha), count in table.items()))

    print("\n# capacitors per side")
    for name, value in capacitors().items():
        print("%-4s %10.3f pF" % (name, value * 1e12))


if __name__ == "__main__":
    main()
