# ----------------------------------------------------------------------------
# longruns.py -- longer loop model runs outside CI
# ----------------------------------------------------------------------------
"""Level, supply-ripple and loop-condition sweeps of the loop model."""

import os

# one BLAS thread per process, as in measures.py
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import argparse
import concurrent.futures
import math
import sys
import time

import numpy as np

import bench
import coefficients as behavioural
import corners
import loop
import measures

LEVELS_DBFS = (-80, -70, -60, -50, -40, -30, -20, -10, -6, -3, -1, 0)
LEVEL_CORNERS = ("tt", "ss_hot")
RIPPLE_HZ = (100.0, 217.0, 500.0, 2000.0, 5000.0, 10000.0, 20000.0)
RIPPLE_V = 0.1
TAUS_T = (0.76, 1.0, 1.32)
SUPPLIES = (3.0, 3.6)
DC_LEVELS_FS = (0.2, 0.4, 0.6, 0.8, 0.9, 1.0, 1.05, 1.1, 1.15, 1.2)
DC_PERIODS = 8192


def amplitude(level_dbfs):
    """Peak differential input for a level against 0.8 V full scale."""
    return bench.FULL_SCALE * 10 ** (level_dbfs / 20)


def run_parallel(function, tasks, jobs):
    if jobs <= 1:
        return [function(task) for task in tasks]
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(function, tasks))


# ----------------------------------------------------------------------------
# SNDR against level
# ----------------------------------------------------------------------------

def level_task(task):
    corner, levels = task
    started = time.process_time()
    params = corners.load(corner)
    tones = list(bench.TONE_BINS) * len(levels)
    amplitudes = [amplitude(level) for level in levels for _ in bench.TONE_BINS]
    records = loop.Records(tones, amplitudes, bench.POINTS,
                           seeds=list(range(1, len(tones) + 1)), warmup=bench.WARMUP)
    result = loop.simulate(params, records)
    count = len(bench.TONE_BINS)
    rows = []
    for index, level in enumerate(levels):
        part = slice(index * count, (index + 1) * count)
        sndr = [loop.sndr_db(result["load"][row], tones[row])
                for row in range(part.start, part.stop)]
        gains = [loop.tone_amplitude(result["load"][row], records.frequencies()[row])
                 / amplitudes[row] for row in range(part.start, part.stop)]
        rows.append({"corner": corner, "level_dbfs": level,
                     "sndr_db": float(np.mean(sndr)), "sndr_min_db": float(np.min(sndr)),
                     "sndr_max_db": float(np.max(sndr)), "gain_vv": float(np.mean(gains)),
                     "i1_peak": float(np.abs(result["i1"][part]).max()),
                     "i2_peak": float(np.abs(result["i2"][part]).max())})
    return rows, time.process_time() - started


def levels(jobs):
    tasks = [(corner, LEVELS_DBFS[start:start + 3]) for corner in LEVEL_CORNERS
             for start in range(0, len(LEVELS_DBFS), 3)]
    outcomes = run_parallel(level_task, tasks, jobs)
    rows = [row for part, _ in outcomes for row in part]
    print("# SNDR at the load against level, 1 kHz region (odd bins 19 to 33),")
    print("# %d records of %d periods a level, 0 dBFS = 0.8 V peak differential"
          % (len(bench.TONE_BINS), bench.POINTS))
    for corner in LEVEL_CORNERS:
        print("\n## %s (%s)" % (corner, corners.source(corner)))
        print("%10s %8s %8s %8s %8s %8s %8s" % ("level_dbfs", "sndr_db", "min_db", "max_db",
                                               "gain_vv", "i1_peak", "i2_peak"))
        for row in rows:
            if row["corner"] == corner:
                print("%10d %8.2f %8.2f %8.2f %8.4f %8.3f %8.3f"
                      % (row["level_dbfs"], row["sndr_db"], row["sndr_min_db"],
                         row["sndr_max_db"], row["gain_vv"], row["i1_peak"], row["i2_peak"]))
        low = [row for row in rows if row["corner"] == corner and row["level_dbfs"] == -60]
        print("dynamic range (SNDR at -60 dBFS plus 60): %.1f dB" % (low[0]["sndr_db"] + 60))
    return sum(cpu for _, cpu in outcomes)


# ----------------------------------------------------------------------------
# Supply ripple against frequency
# ----------------------------------------------------------------------------

def ripple_task(task):
    corner, frequencies = task
    started = time.process_time()
    params = corners.load(corner)
    count = len(bench.TONE_BINS)
    tone_amplitude = amplitude(bench.LEVEL_DBFS)
    records = loop.Records([bench.RIPPLE_BIN] * (count * len(frequencies)), tone_amplitude,
                           bench.POINTS, ripple=RIPPLE_V,
                           ripple_hz=[f for f in frequencies for _ in range(count)],
                           seeds=list(range(1, count + 1)) * len(frequencies),
                           warmup=bench.WARMUP)
    load = loop.simulate(params, records)["load"]
    f0 = bench.RIPPLE_BIN * loop.FS / bench.POINTS
    harmonics = range(bench.RIPPLE_BIN, 10 * bench.RIPPLE_BIN, bench.RIPPLE_BIN)
    rows = []
    for index, frequency in enumerate(frequencies):
        part = range(index * count, (index + 1) * count)
        products = {}
        floors = []
        for name, product in (("fr", frequency), ("f0-fr", abs(f0 - frequency)),
                              ("f0+fr", f0 + frequency)):
            if not loop.BAND[0] <= product <= loop.BAND[1]:
                continue
            phasors = np.array([loop.tone_phasor(load[row], product, harmonics)
                                for row in part])
            products[name] = abs(phasors.mean())
            floors.append(np.sqrt(np.mean(np.abs(phasors - phasors.mean()) ** 2)
                                  / (count - 1)))
        rows.append({"corner": corner, "ripple_hz": frequency,
                     "products": {name: 20 * math.log10(RIPPLE_V / value)
                                  for name, value in products.items()},
                     "psrr_db": 20 * math.log10(RIPPLE_V / max(products.values())),
                     "floor_db": 20 * math.log10(RIPPLE_V / max(floors))})
    return rows, time.process_time() - started


def ripple(jobs):
    tasks = [(corner, RIPPLE_HZ[start:start + 4]) for corner in corners.CORNERS
             for start in range(0, len(RIPPLE_HZ), 4)]
    outcomes = run_parallel(ripple_task, tasks, jobs)
    rows = [row for part, _ in outcomes for row in part]
    print("# rejection of %.0f mV peak on VDDP at the load, tone -6 dBFS on bin %d (%.0f Hz),"
          % (RIPPLE_V * 1e3, bench.RIPPLE_BIN, bench.RIPPLE_BIN * loop.FS / bench.POINTS))
    print("# products at fr and f0 -+ fr in band, phasors averaged over %d records of %d"
          % (len(bench.TONE_BINS), bench.POINTS))
    for corner in corners.CORNERS:
        print("\n## %s (%s)" % (corner, corners.source(corner)))
        print("%10s %8s %8s %8s %8s %8s" % ("ripple_hz", "psrr_db", "at_fr", "f0-fr",
                                           "f0+fr", "floor_db"))
        for row in rows:
            if row["corner"] == corner:
                cells = ["%8.1f" % row["products"][name] if name in row["products"]
                         else "%8s" % "-" for name in ("fr", "f0-fr", "f0+fr")]
                print("%10.0f %8.1f %s %8.1f" % (row["ripple_hz"], row["psrr_db"],
                                                " ".join(cells), row["floor_db"]))
    return sum(cpu for _, cpu in outcomes)


# ----------------------------------------------------------------------------
# Prefilter tau, clock duty and supply
# ----------------------------------------------------------------------------

def condition(params, tau, duty, supply):
    scaled = measures.replace(params, r_prefilter=tau * loop.T / params.c_prefilter,
                              vdd=supply, vddp=supply)
    return measures.shifted(scaled, measures.DUTY_SHIFT_MEAN_NS[duty] * 1e-9)


def sweep_task(task):
    corner, tau, duty, supply = task
    started = time.process_time()
    result = measures.evaluate(condition(corners.load(corner), tau, duty, supply))[0]
    result.update({"corner": corner, "tau_t": tau, "duty": duty, "supply_v": supply})
    return result, time.process_time() - started


def dc_task(corner):
    """Loop released at each DC level: limit cycles and integrator peaks."""
    started = time.process_time()
    params = corners.load(corner)
    records = loop.Records([5] * len(DC_LEVELS_FS), 0.0, DC_PERIODS, warmup=0,
                           dc=[level * bench.FULL_SCALE for level in DC_LEVELS_FS])
    result = loop.simulate(params, records)
    rows = []
    half = DC_PERIODS // 2
    for row, level in enumerate(DC_LEVELS_FS):
        bits = result["v"][row, half:]
        run = longest = 0
        for bit in bits:
            run = run + 1 if bit < 0 else 0
            longest = max(longest, run)
        rows.append({"corner": corner, "level_fs": level, "longest_minority": longest,
                     "i1_peak": float(np.abs(result["i1"][row, half:]).max()),
                     "i2_peak": float(np.abs(result["i2"][row, half:]).max()),
                     "index": float(result["load"][row, half:].mean() / params.vddp),
                     "cycles": bool(longest >= 4 or np.abs(result["i2"][row, half:]).max() > 0.7)})
    return rows, time.process_time() - started


def sweep(jobs, corner):
    tasks = [(corner, tau, duty, supply) for tau in TAUS_T
             for duty in measures.DUTIES for supply in SUPPLIES]
    outcomes = run_parallel(sweep_task, tasks, jobs)
    print("# loop model at -6 dBFS with %s block parameters (%s)" % (corner, corners.source(corner)))
    print("# prefilter tau by its resistor, duty as the shift of the Cfb sample,")
    print("# supply on the modulator and the bridge; %d records of %d periods a point"
          % (len(bench.TONE_BINS), bench.POINTS))
    print("%6s %6s %7s %8s %8s %8s %8s %9s" % ("tau_t", "duty", "supply", "sndr_db", "min_db",
                                              "max_db", "fixed_db", "resid_dbc"))
    for result, _ in outcomes:
        print("%6.2f %5.0f%% %7.1f %8.2f %8.2f %8.2f %8.2f %s"
              % (result["tau_t"], result["duty"] * 100, result["supply_v"], result["sndr_db"],
                 result["sndr_min_db"], result["sndr_max_db"], result["sndr_fixed_edges_db"],
                 measures.dbc(result["deadtime_residual_dbc"])))
    worst = min(outcomes, key=lambda item: item[0]["sndr_fixed_edges_db"])[0]
    print("worst fixed-edge mean: %.2f dB at tau %.2f T, duty %.0f%%, %.1f V"
          % (worst["sndr_fixed_edges_db"], worst["tau_t"], worst["duty"] * 100,
             worst["supply_v"]))

    dc = run_parallel(dc_task, list(corners.CORNERS), jobs)
    print("\n# loop model released at DC levels (bridge low at the start), second half of"
          " %d periods" % DC_PERIODS)
    print("%-8s %8s %8s %9s %8s %8s %7s" % ("corner", "level_fs", "index", "longest_-1",
                                           "i1_peak", "i2_peak", "cycles"))
    for rows, _ in dc:
        for row in rows:
            print("%-8s %8.2f %8.3f %9d %8.3f %8.3f %7s"
                  % (row["corner"], row["level_fs"], row["index"], row["longest_minority"],
                     row["i1_peak"], row["i2_peak"], "yes" if row["cycles"] else "no"))

    taus = tuple(round(corners.load(c).tau_prefilter() / loop.T, 2) for c in corners.CORNERS)
    alphas = tuple(sorted({round(1 - corners.load(c).settle_missing[1], 3)
                           for c in corners.CORNERS} | {0.8}))
    table = behavioural.stability_table(taus=taus, alphas=alphas)
    print("\n# behavioural loop (model/coefficients.py): DC levels of 0.2 to 0.9 that cycle")
    print("# after an en release, at the corners' tau and p4 settling")
    print("%6s " % "tau_t" + " ".join("a=%-6.3f" % alpha for alpha in alphas))
    for tau in taus:
        print("%6.2f " % tau + " ".join("%-8d" % table[(tau, alpha)] for alpha in alphas))
    return sum(cpu for _, cpu in outcomes) + sum(cpu for _, cpu in dc)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", choices=("level", "ripple", "sweep"))
    parser.add_argument("--jobs", "-j", type=int, default=1)
    parser.add_argument("--corner", default="tt", help="block parameters of the sweep")
    args = parser.parse_args()
    started = time.time()
    try:
        if args.run == "level":
            cpu = levels(args.jobs)
        elif args.run == "ripple":
            cpu = ripple(args.jobs)
        else:
            cpu = sweep(args.jobs, args.corner)
    except (ValueError, KeyError, OSError) as error:
        print("longruns: %s" % error, file=sys.stderr)
        return 1
    print("\n# %.0f s of CPU in the model runs, %.0f s of wall time" % (cpu, time.time() - started))
    return 0


if __name__ == "__main__":
    sys.exit(main())
