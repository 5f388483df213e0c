# ----------------------------------------------------------------------------
# measures.py -- timing measures against the dead-time residual
# ----------------------------------------------------------------------------
"""Loop model runs of the sampling-instant and edge measures, per corner."""

import os

# One BLAS thread per process: the 7 by 7 products gain nothing from threads,
# and the machine share counts each process as one core.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import argparse
import concurrent.futures
import json
import math
import pathlib
import sys
import time

import numpy as np

import bench
import corners
import loop

# Shift of the Cfb sample with the clock duty, from the drive bench's
# edge_to_sample_ns at 45, 50 and 55% (ns). The corners that drive has not
# run at both ends take the mean of the two that it has.
DUTY_SHIFT_NS = {
    "ss_hot": {0.45: -9.68, 0.50: 0.0, 0.55: 9.87},
    "ff_cold": {0.45: -9.64, 0.50: 0.0, 0.55: 10.08},
}
DUTY_SHIFT_MEAN_NS = {0.45: -9.66, 0.50: 0.0, 0.55: 9.975}

DUTIES = (0.45, 0.50, 0.55)
SHIFTS_NS = tuple(range(-10, 11))
PLACEMENT_NS = tuple(range(-6, 7))
LOCK_ERROR_NS = (-1.0, 0.0, 1.0)
SERVO_JITTER_NS = (0.0, 0.2, 0.5)
SERVO_TABLE_NS = (0.1, 0.25, 0.5)
ROW_CORNER = "ss_hot"


# ----------------------------------------------------------------------------
# Timing and edge variants
# ----------------------------------------------------------------------------

def replace(params, **changes):
    values = dict(vars(params))
    values.update(changes)
    return loop.Parameters(**values)


def duty_shift(corner, duty):
    return DUTY_SHIFT_NS.get(corner, DUTY_SHIFT_MEAN_NS)[duty] * 1e-9


def shifted(params, shift):
    """Cfb sample and the following p2 rise moved by shift (s)."""
    return replace(params, t_a=params.t_a + shift, t_p2=params.t_p2 + shift)


def locked(params, fraction, error=0.0):
    """Cfb sample a fixed part of T after lnch, plus a lock error (s)."""
    t_a = params.t_launch + fraction * loop.T + error
    return replace(params, t_a=t_a, t_p2=t_a + (params.t_p2 - params.t_a))


def servo_table(params, error=0.0, pattern="none", seed=7):
    """Every edge at the latest crossing of the sweep, plus a table error.

    pattern "dead" gives +error to each entry above its kind's midrange and
    -error to the rest, the sign pattern of the dead time itself; "random"
    gives each entry +error or -error from a fixed seed.
    """
    target = max(float(np.max(params.edges[kind])) for kind in loop.EDGE_KINDS)
    rng = np.random.default_rng(seed)
    edges = {}
    for kind in loop.EDGE_KINDS:
        table = np.asarray(params.edges[kind], dtype=float)
        if pattern == "dead":
            middle = 0.5 * (table.max() + table.min())
            offset = np.where(table > middle, error, -error)
        elif pattern == "random":
            offset = np.where(rng.random(table.size) < 0.5, -error, error)
        elif pattern == "none":
            offset = np.zeros(table.size)
        else:
            raise ValueError("unknown table pattern %r" % pattern)
        edges[kind] = np.clip(target + offset, 0.0, loop.EDGE_SPAN * 1e9)
    return replace(params, edges=edges)


def hard_edge(params):
    return params.t_launch + params.edge_delay("outp_rise", 40e-3)


def edge_to_sample_ns(params):
    return (params.t_a - hard_edge(params)) * 1e9


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def residual(powers, reference):
    """Paired in-band loss against the fixed-edge records, as the bench."""
    count = len(powers)
    signal = powers[:, 0].mean()
    added = powers[:, 1] - reference[:, 1]
    if not np.any(added):
        return -math.inf, -math.inf
    resolution = 2 * added.std(ddof=1) / math.sqrt(count)
    floor = 10 * math.log10(resolution / signal) if resolution > 0 else -math.inf
    return 10 * math.log10(max(added.mean(), resolution) / signal), floor


def tone_bins(points):
    """The bench's tones, or the odd bins nearest to them in a shorter record."""
    if points == bench.POINTS:
        return bench.TONE_BINS
    return tuple(max(5, int(round(b * points / bench.POINTS)) | 1) for b in bench.TONE_BINS)


def evaluate(params, points=bench.POINTS, warmup=bench.WARMUP, jitters=(0.0,),
             tones=None):
    """SNDR at the load for each edge jitter, with the fixed-edge records."""
    tones = tone_bins(points) if tones is None else tones
    amplitude = 0.5 * bench.FULL_SCALE * 10 ** ((bench.LEVEL_DBFS + 6.0206) / 20)
    count = len(tones)
    groups = len(jitters)
    records = loop.Records(
        list(tones) * (groups + 1), amplitude, points,
        fixed_edges=[False] * (count * groups) + [True] * count,
        edge_jitter=[j * 1e-9 for j in jitters for _ in tones] + [0.0] * count,
        seeds=list(range(1, count + 1)) * (groups + 1), warmup=warmup)
    load = loop.simulate(params, records)["load"]
    if not np.all(np.isfinite(load)):
        raise ValueError("load record is not finite")
    tone_list = list(tones) * (groups + 1)
    powers = np.array([loop.band_powers(load[row], tone_list[row])
                       for row in range(load.shape[0])])
    sndr = 10 * np.log10(powers[:, 0] / powers[:, 1])
    reference = powers[groups * count:]
    results = []
    for group in range(groups):
        rows = slice(group * count, (group + 1) * count)
        dbc, floor = residual(powers[rows], reference)
        results.append({"jitter_ns": jitters[group],
                        "sndr_db": float(sndr[rows].mean()),
                        "sndr_min_db": float(sndr[rows].min()),
                        "sndr_max_db": float(sndr[rows].max()),
                        "deadtime_residual_dbc": dbc,
                        "deadtime_resolution_dbc": floor})
    fixed = float(sndr[groups * count:].mean())
    for result in results:
        result["sndr_fixed_edges_db"] = fixed
        result["edge_to_sample_ns"] = edge_to_sample_ns(params)
        result["sample_after_launch_t"] = (params.t_a - params.t_launch) / loop.T
    return results


def variant(corner, kind, value):
    """Parameters of one run: kind names the measure, value its setting."""
    params = corners.load(corner)
    if kind == "duty":
        return shifted(params, duty_shift(corner, value))
    if kind == "shift":
        return shifted(params, value * 1e-9)
    if kind == "locked":
        fraction, error = value
        return locked(params, fraction, error * 1e-9)
    if kind == "servo":
        error, pattern, duty = value
        return servo_table(shifted(params, duty_shift(corner, duty)), error, pattern)
    raise ValueError("unknown run kind %r" % kind)


def run_task(task):
    corner, kind, value, jitters, points = task
    started = time.process_time()
    results = evaluate(variant(corner, kind, value), points=points, jitters=jitters)
    return {"corner": corner, "kind": kind, "value": value, "results": results,
            "cpu_s": time.process_time() - started}


def run_all(tasks, jobs):
    if jobs <= 1:
        return [run_task(task) for task in tasks]
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(run_task, tasks))


# ----------------------------------------------------------------------------
# Choices from the sweeps
# ----------------------------------------------------------------------------

def best_shift(outcomes, corner):
    """Shift of the placement sweep with the highest mean SNDR (ns)."""
    sweep = sorted((o["value"], o["results"][0]["sndr_db"]) for o in outcomes
                   if o["corner"] == corner and o["kind"] == "shift")
    shift, _ = max(sweep, key=lambda item: item[1])
    if shift in (SHIFTS_NS[0], SHIFTS_NS[-1]):
        raise ValueError("%s: best sample at the end of the sweep (%+d ns)" % (corner, shift))
    return shift


def locked_fraction(outcomes, corner_list):
    """Part of T after lnch that keeps the worst corner highest, read from the
    placement sweeps on a 0.1 ns grid."""
    curves = {}
    for corner in corner_list:
        sweep = sorted((o["results"][0]["sample_after_launch_t"], o["results"][0]["sndr_db"])
                       for o in outcomes if o["corner"] == corner and o["kind"] == "shift")
        curves[corner] = np.array(sweep)
    low = max(curve[0, 0] for curve in curves.values())
    high = min(curve[-1, 0] for curve in curves.values())
    if not low < high:
        raise ValueError("the placement sweeps share no sample instant")
    grid = np.arange(low, high, 0.1e-9 / loop.T)
    worst = np.min([np.interp(grid, curve[:, 0], curve[:, 1]) for curve in curves.values()],
                   axis=0)
    return float(grid[int(np.argmax(worst))])


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def pick(outcomes, corner, kind, value=None):
    for outcome in outcomes:
        if (outcome["corner"] == corner and outcome["kind"] == kind
                and (value is None or outcome["value"] == value)):
            return outcome
    raise KeyError((corner, kind, value))


def dbc(value):
    return "%9.1f" % value if math.isfinite(value) else "%9s" % "none"


def line(label, result):
    return ("%-34s %8.2f %8.2f %8.2f %s %s %8.2f"
            % (label, result["sndr_db"], result["sndr_min_db"], result["sndr_max_db"],
               dbc(result["deadtime_residual_dbc"]), dbc(result["deadtime_resolution_dbc"]),
               result["edge_to_sample_ns"]))


HEADING = ("%-34s %8s %8s %8s %9s %9s %8s"
           % ("run", "sndr_db", "min_db", "max_db", "resid_dbc", "resol_dbc", "e2s_ns"))


def report(outcomes, corner_list, fractions, points):
    print("# loop model, -6 dBFS, %d records of %d periods a run, at the load"
          % (len(bench.TONE_BINS), points))
    print("# resid_dbc: added in-band power against the fixed-edge records;")
    print("# resol_dbc: twice its standard error; e2s_ns: sample after the hard edge")
    for corner in corner_list:
        print("\n## %s (%s)" % (corner, corners.source(corner)))
        print(HEADING)

        print("-- today's timing against the clock duty")
        for duty in DUTIES:
            result = pick(outcomes, corner, "duty", duty)["results"][0]
            print(line("duty %.0f%%" % (duty * 100), result))
            print("%-34s %8.2f" % ("  the same with fixed edges", result["sndr_fixed_edges_db"]))

        best = best_shift(outcomes, corner)
        print("-- measure 2: placement error about the best sample (%+d ns from today)"
              % best)
        for error in PLACEMENT_NS:
            result = pick(outcomes, corner, "shift", best + error)["results"][0]
            print(line("placement %+d ns" % error, result))

        for label, fraction in fractions.items():
            print("-- (a) sample %.4f T after lnch, locked to T, best for %s" % (fraction, label))
            for error in LOCK_ERROR_NS:
                result = pick(outcomes, corner, "locked", (fraction, error))["results"][0]
                print(line("lock error %+.0f ns" % error, result))

        print("-- (b) servoed edges at the latest crossing")
        for duty in DUTIES:
            for result in pick(outcomes, corner, "servo", (0.0, "none", duty))["results"]:
                print(line("duty %.0f%%, %.1f ns rms" % (duty * 100, result["jitter_ns"]),
                           result))
        for pattern in ("dead", "random"):
            for error in SERVO_TABLE_NS:
                result = pick(outcomes, corner, "servo", (error, pattern, 0.5))["results"][0]
                print(line("table +-%.2f ns, %s signs" % (error, pattern), result))


def frozen(value):
    return tuple(frozen(item) for item in value) if isinstance(value, list) else value


def reused(path, points):
    """Outcomes of an earlier --json file at the same record length."""
    data = json.loads(pathlib.Path(path).read_text())
    if data["points"] != points:
        raise ValueError("%s holds records of %d periods" % (path, data["points"]))
    for outcome in data["outcomes"]:
        outcome["value"] = frozen(outcome["value"])
    return data["outcomes"]


def run_missing(tasks, outcomes, jobs):
    """Run the tasks that no outcome holds yet; return the new outcomes."""
    done = {(o["corner"], o["kind"], o["value"],
             tuple(r["jitter_ns"] for r in o["results"])) for o in outcomes}
    missing = [task for task in tasks if task[:4] not in done]
    return run_all(missing, jobs)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=",".join(corners.CORNERS))
    parser.add_argument("--points", type=int, default=bench.POINTS,
                        help="periods a record (the bench's 2^17 for quoted figures)")
    parser.add_argument("--jobs", "-j", type=int, default=1)
    parser.add_argument("--json", help="write every run's figures to this file")
    parser.add_argument("--reuse", help="take the runs that an earlier --json file holds")
    args = parser.parse_args()
    corner_list = args.corner.split(",")
    started = time.time()

    try:
        for corner in corner_list:
            corners.load(corner)
        outcomes = reused(args.reuse, args.points) if args.reuse else []
        first = []
        for corner in corner_list:
            first += [(corner, "duty", duty, (0.0,), args.points) for duty in DUTIES]
            first += [(corner, "shift", shift, (0.0,), args.points) for shift in SHIFTS_NS]
            first += [(corner, "servo", (0.0, "none", duty), SERVO_JITTER_NS, args.points)
                      for duty in DUTIES]
            first += [(corner, "servo", (error, pattern, 0.5), (0.0,), args.points)
                      for error in SERVO_TABLE_NS for pattern in ("dead", "random")]
        outcomes += run_missing(first, outcomes, args.jobs)

        # one fraction for every corner, and the one that suits the row's corner
        fractions = {"the worst corner": round(locked_fraction(outcomes, corner_list), 4)}
        if ROW_CORNER in corner_list:
            fractions[ROW_CORNER] = round(locked_fraction(outcomes, [ROW_CORNER]), 4)
        second = [(corner, "locked", (fraction, error), (0.0,), args.points)
                  for fraction in fractions.values()
                  for corner in corner_list for error in LOCK_ERROR_NS]
        outcomes += run_missing(second, outcomes, args.jobs)
        report(outcomes, corner_list, fractions, args.points)
    except (ValueError, KeyError, OSError) as error:
        print("measures: %s" % error, file=sys.stderr)
        return 1

    cpu = sum(outcome["cpu_s"] for outcome in outcomes)
    print("\n# %d model runs, %.0f s of CPU in the runs, %.0f s of wall time in this call"
          % (len(outcomes), cpu, time.time() - started))
    if args.json:
        with open(args.json, "w") as handle:
            json.dump({"points": args.points, "fractions": fractions, "outcomes": outcomes},
                      handle, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
