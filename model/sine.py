# ----------------------------------------------------------------------------
# sine.py -- -6 dBFS sine, transistors against the loop model
# ----------------------------------------------------------------------------
"""Whole driver and loop model on one -6 dBFS sine record.

`python3 model/sine.py RUN --corner tt,ss_hot` reads the runs of
benches/sine.sp that `signoff sim ... sine --out RUN` left, reduces the load
waveform v(fp) - v(fn) of each to its mean over every clock period, runs the
loop model with the corner's recorded block parameters (model/corners.py) on
the same record, and prints the figures of both side by side.

The record starts at the first clock rise after en, which the model takes as
its own start, and the sine starts there from zero phase on both sides.
After the warm-up the record holds whole signal periods, so the tone and its
harmonics fall on bins of the record and are fitted at their exact
frequencies. The in-band error is all power from 20 Hz to 20 kHz other than
the tone, harmonics included, taken from the residual after the tone is
removed. A record of two signal periods holds only eight bins in the band,
so its error reads a few dB either way from record to record; the model's
range over its seeds shows that spread.
"""

import os

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import argparse
import math
import pathlib
import sys
import time

import numpy as np

import bench
import corners
import loop

T = loop.T
FS = loop.FS
BAND = loop.BAND

# harness timing: en rises at 1 us, the clock's mid-rise 1 ns after each
# period boundary of the pulse source
EN_AT = 1e-6
CLOCK_MID_RISE = 1e-9

DECK_FIGURES = ["k_first", "n_warm", "n_signal", "n_cycles", "x_amp_v"]
WAVEFORM = "sine_load.txt"
MODEL_SEEDS = 16
HARMONICS = 9
FIGURES = (("load_amp_v", "%10.5f"), ("h2_dbc", "%10.2f"), ("h3_dbc", "%10.2f"),
           ("error_dbc", "%10.2f"), ("phase_deg", "%10.3f"))


# ----------------------------------------------------------------------------
# Waveform to per-period means
# ----------------------------------------------------------------------------

def read_waveform(path):
    """Time and load voltage from the wrdata file of benches/sine.sp."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines or lines[0].split() != ["time", "vload"]:
        raise ValueError("%s: header is not 'time vload'" % path)
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != 2:
            raise ValueError("%s, line %d: %d values, need 2" % (path, number, len(words)))
        try:
            rows.append((float(words[0]), float(words[1])))
        except ValueError:
            raise ValueError("%s, line %d: not a number: %r" % (path, number, line.strip()))
    if len(rows) < 2:
        raise ValueError("%s: fewer than two points" % path)
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def period_means(time_s, value, start, periods, period=T):
    """Mean of a sampled waveform over each of `periods` periods from start,
    linear between the points, as the simulator's own interpolation is."""
    time_s = np.asarray(time_s, dtype=float)
    value = np.asarray(value, dtype=float)
    if time_s.ndim != 1 or time_s.shape != value.shape or time_s.size < 2:
        raise ValueError("need one time and one value a point, at least two points")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(time_s) < 0):
        raise ValueError("waveform time runs backwards")
    if periods != int(periods) or periods < 1:
        raise ValueError("need a whole number of periods, at least one")
    edges = start + period * np.arange(int(periods) + 1)
    if edges[0] < time_s[0] or edges[-1] > time_s[-1]:
        raise ValueError("waveform covers %.6g to %.6g s, the record %.6g to %.6g s"
                         % (time_s[0], time_s[-1], edges[0], edges[-1]))

    area = np.concatenate([[0.0], np.cumsum(0.5 * np.diff(time_s) * (value[1:] + value[:-1]))])
    k = np.clip(np.searchsorted(time_s, edges, side="right") - 1, 0, time_s.size - 2)
    step = time_s[k + 1] - time_s[k]
    into = edges - time_s[k]
    slope = np.divide(value[k + 1] - value[k], step, out=np.zeros_like(step), where=step > 0)
    at_edge = value[k] + slope * into
    integral = area[k] + 0.5 * into * (value[k] + at_edge)
    return np.diff(integral) / period


# ----------------------------------------------------------------------------
# Tone, harmonics and in-band error
# ----------------------------------------------------------------------------

def bin_weights(count, band=BAND, fs=FS):
    """Part of each bin's width inside the band. The lowest bin holds the
    record's mean and is left out."""
    width = fs / count
    centre = np.arange(count // 2 + 1) * width
    low = np.maximum(centre - 0.5 * width, band[0])
    high = np.minimum(centre + 0.5 * width, band[1])
    weights = np.clip((high - low) / width, 0.0, 1.0)
    weights[0] = 0.0
    return weights


def tone_figures(record, signal_period, band=BAND, fs=FS):
    """Amplitude, H2, H3 and in-band error of a record of per-period means
    that holds whole signal periods of signal_period samples each.

    The mean and the first nine harmonics are fitted at their exact
    frequencies by least squares under a sine window, and the residual less
    the mean and the tone is weighted by the same window before its in-band
    power is summed. Out-of-band quantization noise leaks into the few
    in-band bins of a short rectangular record and reads several dB high
    there, and the sine window's narrow main lobe keeps the band edge sharp.
    """
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or not np.all(np.isfinite(record)):
        raise ValueError("need a one-dimensional record of finite values")
    if signal_period != int(signal_period) or signal_period < 4:
        raise ValueError("signal period must be a whole number of samples, at least 4")
    signal_period = int(signal_period)
    count = record.size
    if count < signal_period or count % signal_period:
        raise ValueError("record of %d samples is not a whole number of signal periods of %d"
                         % (count, signal_period))
    cycles = count // signal_period
    tone_hz = fs / signal_period
    for order in (1, 2, 3):
        if not band[0] <= order * tone_hz <= band[1]:
            raise ValueError("harmonic %d at %.6g Hz lies outside the band" % (order, order * tone_hz))

    index = np.arange(count)
    window = np.sin(np.pi * (index + 0.5) / count)
    phase = 2 * np.pi * cycles * index / count
    orders = [order for order in range(1, HARMONICS + 1) if order * cycles < count / 2]
    basis = np.column_stack([np.ones(count)]
                            + [f(order * phase) for order in orders for f in (np.sin, np.cos)])
    fit = np.linalg.lstsq(basis * window[:, None], record * window, rcond=None)[0]
    amplitude = np.hypot(fit[1::2], fit[2::2])
    if not amplitude[0] > 0:
        raise ValueError("record holds no tone")
    residual = record - basis[:, :3] @ fit[:3]
    rest = np.abs(np.fft.rfft(residual * window)) ** 2
    error = 2.0 * np.dot(bin_weights(count, band, fs), rest) / (count * np.dot(window, window))
    if not error > 0:
        raise ValueError("no power in the band beside the tone")
    power = 0.5 * amplitude[0] ** 2
    return {
        "tone_hz": tone_hz,
        "load_amp_v": float(amplitude[0]),
        "h2_dbc": 20.0 * math.log10(max(amplitude[1], 1e-300) / amplitude[0]),
        "h3_dbc": 20.0 * math.log10(max(amplitude[2], 1e-300) / amplitude[0]),
        "error_dbc": 10.0 * math.log10(error / power),
        # phase of the sine at the record's first sample, sin(2 pi f t + phase)
        "phase_deg": math.degrees(math.atan2(fit[2], fit[1])),
    }


# ----------------------------------------------------------------------------
# Model on the same record
# ----------------------------------------------------------------------------

class SineRecords(loop.Records):
    """Records with no warm-up whose tone is set in Hz, so that it need not
    fall on a bin of the whole run. The input is zero phase at the start."""

    def __init__(self, frequency, amplitude, points, seeds):
        seeds = list(seeds)
        super().__init__(np.zeros(len(seeds), int), amplitude, points, warmup=0, seeds=seeds)
        self.tone_hz = float(frequency)

    def frequencies(self):
        return np.full(self.count, self.tone_hz)


def model_loads(params, record, seeds=MODEL_SEEDS):
    """Per-period load means of the model, one row per seed, seed 1 first."""
    periods = record["n_warm"] + record["n_cycles"] * record["n_signal"]
    records = SineRecords(FS / record["n_signal"], record["x_amp_v"], periods,
                          range(1, seeds + 1))
    load = loop.simulate(params, records)["load"]
    if not np.all(np.isfinite(load)):
        raise ValueError("model: load record is not finite")
    return load


def figures_of(load, record):
    """Figures of the part after the warm-up, phase against the input."""
    figures = tone_figures(load[record["n_warm"]:], record["n_signal"])
    input_phase = 360.0 * (record["n_warm"] % record["n_signal"]) / record["n_signal"]
    figures["phase_deg"] = (figures["phase_deg"] - input_phase + 180.0) % 360.0 - 180.0
    return figures


# ----------------------------------------------------------------------------
# Runs of benches/sine.sp
# ----------------------------------------------------------------------------

def run_folder(run, corner):
    """The one folder of the sine bench at a corner (with --at, the corner's
    name is followed by the parameters)."""
    base = pathlib.Path(run) / "spec" / "sine"
    found = sorted(path for path in base.glob(corner + "*")
                   if path.is_dir() and (path.name == corner or path.name.startswith(corner + "_")))
    if len(found) != 1:
        raise ValueError("%s: %d run folders of corner %s, need exactly one"
                         % (base, len(found), corner))
    return found[0]


def deck_record(folder):
    """Record length, tone and start from the deck's log."""
    text = (pathlib.Path(folder) / "run.log").read_text()
    bench.check_log(text, str(folder))
    figures = bench.parse_figures(text, DECK_FIGURES, str(folder))
    record = {}
    for name in DECK_FIGURES[:4]:
        if figures[name] != round(figures[name]) or figures[name] < 0:
            raise ValueError("%s: %s = %g is not a count" % (folder, name, figures[name]))
        record[name] = int(round(figures[name]))
    record["x_amp_v"] = figures["x_amp_v"]
    if record["k_first"] != math.ceil((EN_AT - CLOCK_MID_RISE) / T):
        raise ValueError("%s: record starts at clock %d, not the first after en"
                         % (folder, record["k_first"]))
    record["t_first_s"] = CLOCK_MID_RISE + record["k_first"] * T
    return record


def transistor_load(folder, record):
    time_s, value = read_waveform(pathlib.Path(folder) / WAVEFORM)
    periods = record["n_warm"] + record["n_cycles"] * record["n_signal"]
    return period_means(time_s, value, record["t_first_s"], periods)


def compare(folder, corner, seeds=MODEL_SEEDS):
    record = deck_record(folder)
    transistors = figures_of(transistor_load(folder, record), record)
    loads = model_loads(corners.load(corner), record, seeds)
    spread = [figures_of(row, record) for row in loads]
    return record, transistors, spread


def report(corner, folder, record, transistors, spread):
    tone = FS / record["n_signal"]
    print("\n## %s" % corner)
    print("transistors: %s" % folder)
    print("model: %s" % corners.source(corner))
    print("tone %.6g Hz (%d clock periods), %.4g V peak differential, %d clock periods of"
          " warm-up, %d periods of the tone" % (tone, record["n_signal"], record["x_amp_v"],
                                              record["n_warm"], record["n_cycles"]))
    print("%-12s %10s %10s %23s" % ("figure", "transistor", "model",
                                    "model, %d seeds" % len(spread)))
    for name, form in FIGURES:
        values = [figures[name] for figures in spread]
        print("%-12s %s %s %s to %s" % (name, form % transistors[name], form % spread[0][name],
                                        form % min(values), form % max(values)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="output folder of signoff sim ... sine --out RUN")
    parser.add_argument("--corner", default="tt,ss_hot")
    parser.add_argument("--seeds", type=int, default=MODEL_SEEDS)
    args = parser.parse_args(argv)
    started = time.process_time()
    results = []
    try:
        if args.seeds < 1:
            raise ValueError("need at least one model seed")
        for corner in args.corner.split(","):
            folder = run_folder(args.run, corner)
            results.append((corner, folder) + compare(folder, corner, args.seeds))
    except (bench.BenchError, ValueError, KeyError, OSError) as error:
        print("sine: %s" % error, file=sys.stderr)
        return 1

    print("# -6 dBFS sine at the load, per-period means of v(fp) - v(fn), whole signal periods")
    print("# after the warm-up; in-band error is all power from 20 Hz to 20 kHz beside the tone;")
    print("# the model column is seed 1, the last the range over its seeds")
    for result in results:
        report(*result)
    print("\n# %.1f s of CPU in the analysis and the model" % (time.process_time() - started))
    return 0


if __name__ == "__main__":
    sys.exit(main())
