# ----------------------------------------------------------------------------
# agree.py -- filtered DC output, model against transistors
# ----------------------------------------------------------------------------
"""Command bench of the agreement of the loop model with the transistors.

The whole driver runs on transistors at -0.5, 0 and +0.5 of full scale
(-0.4, 0 and +0.4 V differential) through benches/driver.inc, en released
after 1 us, and the filtered DC output is the Hann-weighted load voltage of
driver_meas.inc over the last 128 of 256 periods. The model runs from the
same start with the parameters of this corner's block runs (bench.py) and
is averaged with the same weights over the same periods. error_pct is the
worst of the three differences in percent of the 2.4 V full scale at the
load. The three transistor runs go in parallel, one thread each.
"""

import pathlib
import resource
import subprocess
import sys
import time

import numpy as np

import bench
import coefficients
import loop

LEVELS = (-0.5, 0.0, 0.5)
FULL_SCALE = bench.FULL_SCALE
GAIN = coefficients.GAIN
PERIODS = 256
WINDOW = 128
T_FROM = 26e-6
T_TO = 51e-6

DRIVER_DECK = """.param xdc = %(xdc).6g
.include %(driver)s
.tran 0.5n {tstop} 0 {tmax}
.control
set num_threads=1
let t_from = %(t_from)g
let t_to   = %(t_to)g
.include %(run)s
.include %(meas)s
echo "vload_dc_v = $&vload_dc_v"
echo "cm_exc_v = $&cm_exc_v"
.endc
.end
"""


def window_mean(load_per_period, periods=PERIODS, window=WINDOW):
    """Hann-weighted mean of the last window periods of per-period means.

    The weight of each period is the Hann weight of driver_meas.inc at the
    period's middle, so both sides of the comparison share one window.
    """
    load = np.asarray(load_per_period, dtype=float)
    if load.ndim != 1 or load.size != periods or not np.all(np.isfinite(load)):
        raise ValueError("need %d finite per-period values" % periods)
    middle = np.arange(window) + 0.5
    weight = 0.5 - 0.5 * np.cos(2 * np.pi * middle / window)
    return float(np.dot(weight, load[-window:]) / weight.sum())


def error_pct(model_v, transistor_v, full_scale_v=GAIN * FULL_SCALE):
    """Differences in percent of full scale at the load, and the worst."""
    model_v = np.asarray(model_v, dtype=float)
    transistor_v = np.asarray(transistor_v, dtype=float)
    if model_v.shape != transistor_v.shape or model_v.size == 0:
        raise ValueError("need one model and one transistor figure a level")
    if not (np.all(np.isfinite(model_v)) and np.all(np.isfinite(transistor_v))):
        raise ValueError("figures must be finite")
    difference = 100.0 * (model_v - transistor_v) / full_scale_v
    return difference, float(np.abs(difference).max())


def transistor_runs(folder, header, netlist):
    """Start the three whole-driver runs; return their processes and decks."""
    runs = []
    for level in LEVELS:
        name = "driver_%+.1f" % level
        text = bench.deck_text(name, DRIVER_DECK % {
            "xdc": level * FULL_SCALE, "driver": bench.ROOT / "benches" / "driver.inc",
            "meas": bench.ROOT / "benches" / "driver_meas.inc",
            "run": bench.ROOT / "benches" / "driver_run.inc",
            "t_from": T_FROM, "t_to": T_TO}, header, netlist)
        deck = folder / ("agree_%s.sp" % name)
        deck.write_text(text)
        log = open(folder / ("agree_%s.log" % name), "w")
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT, text=True)
        runs.append((name, process, log))
    return runs


def transistor_figures(folder, runs):
    figures = []
    for name, process, log in runs:
        status = process.wait()
        log.close()
        text = (folder / ("agree_%s.log" % name)).read_text()
        if status != 0:
            raise bench.BenchError("%s: ngspice exit status %d" % (name, status))
        bench.check_log(text, name)
        figures.append(bench.parse_figures(text, ["vload_dc_v", "cm_exc_v"], name))
    return figures


def model_outputs(params):
    levels = np.array(LEVELS) * FULL_SCALE
    records = loop.Records(np.zeros(levels.size, int), 0.0, PERIODS, warmup=0,
                           dc=levels, seeds=np.arange(levels.size) + 1)
    load = loop.simulate(params, records)["load"]
    return [window_mean(row) for row in load]


def main():
    started = time.process_time()
    runs = []
    try:
        env = bench.environment()
        folder = pathlib.Path(env["SIGNOFF_DIR"])
        (folder / ".spiceinit").write_text(bench.SPICEINIT)
        runs = transistor_runs(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
        params, _ = bench.block_parameters(env)
        model_v = model_outputs(params)
        transistor = transistor_figures(folder, runs)
        transistor_v = [figure["vload_dc_v"] for figure in transistor]
        difference, worst = error_pct(model_v, transistor_v)
    except (bench.BenchError, ValueError, OSError) as error:
        for _, process, _ in runs:
            if process.poll() is None:
                process.kill()
        print("agree: %s" % error, file=sys.stderr)
        return 1

    for level, model, measured, diff in zip(LEVELS, model_v, transistor_v, difference):
        tag = {-0.5: "m05", 0.0: "0", 0.5: "p05"}[level]
        print("model_fs%s_v = %.6g" % (tag, model))
        print("transistor_fs%s_v = %.6g" % (tag, measured))
        print("error_fs%s_pct = %.6g" % (tag, diff))
    print("error_pct = %.6g" % worst)
    print("python_cpu_s = %.6g" % (time.process_time() - started))
    print("ngspice_cpu_s = %.6g" % resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)
    return 0


if __name__ == "__main__":
    sys.exit(main())
