# ----------------------------------------------------------------------------
# budget.py -- error budget at the load, one source at a time
# ----------------------------------------------------------------------------
"""Error budget of the driver from the loop model, written as a document."""

import os

# one BLAS thread per process, as in measures.py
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

ROOT = pathlib.Path(__file__).resolve().parent.parent
DOCUMENT = ROOT / "doc" / "error_budget.md"
DC_INPUTS = (-0.4, 0.0, 0.4)
RIPPLE_V = 0.1
RIPPLE_HZ = 217.0
GAIN_AIM = 3.0

# White noise is run 10 times larger in amplitude and its added power taken
# back by 100, because at its own size it lies below the spread of the
# quantization noise between records.
NOISE_SCALE = 10.0

SCALED = ("ktc", "ota_noise")

SOURCES = (
    ("ideal", "ideal blocks (quantization)"),
    ("ktc", "kT/C of Cs and Cfb"),
    ("ota_noise", "ota1 noise, in band and folded"),
    ("ota_gain", "ota1 finite gain"),
    ("settling", "p4 transfer settling"),
    ("offset", "comparator offset"),
    ("ron", "bridge on-resistance"),
    ("filter", "filter resistance"),
    ("edges", "current-dependent edges"),
    ("ripple", "100 mV of 217 Hz on VDDP"),
    ("all", "all sources but ripple"),
)


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

def ideal(params):
    """The corner's capacitors, prefilter and timing with every block ideal
    and the edges at one delay."""
    values = dict(vars(params))
    values.update(ktc=False, noise_inband=0.0, noise_folded=0.0, ota1_gain=1e12,
                  settle_missing=(0.0, 0.0), offset_x=0.0, ron_p=0.0, ron_n=0.0,
                  r_filter=0.0)
    return loop.Parameters(**values)


def with_source(params, source):
    """Parameters and record options of one source on ideal blocks."""
    base = ideal(params)
    kt = loop.BOLTZMANN * (273.15 + params.temp)
    ktc = math.sqrt(4 * kt * (1 + params.cfb / params.cs) / params.cs / loop.OSR)
    changes = {
        "ideal": {}, "edges": {}, "ripple": {},
        "ktc": {"noise_inband": NOISE_SCALE * ktc},
        "ota_noise": {"noise_inband": NOISE_SCALE * params.noise_inband,
                      "noise_folded": NOISE_SCALE * params.noise_folded},
        "ota_gain": {"ota1_gain": params.ota1_gain},
        "settling": {"settle_missing": params.settle_missing},
        "offset": {"offset_x": params.offset_x},
        "ron": {"ron_p": params.ron_p, "ron_n": params.ron_n},
        "filter": {"r_filter": params.r_filter},
    }
    if source == "all":
        return params, {"fixed_edges": False, "ripple": 0.0}
    if source not in changes:
        raise ValueError("unknown source %r" % source)
    values = dict(vars(base))
    values.update(changes[source])
    options = {"fixed_edges": source != "edges",
               "ripple": RIPPLE_V if source == "ripple" else 0.0}
    return loop.Parameters(**values), options


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

def split_powers(record, tone_bin, band=loop.BAND, fs=loop.FS):
    """Tone, harmonic and noise power in band of a coherent record, Hann window.

    The tone is taken over +-3 bins, as the SNDR of the bench. Each harmonic
    of a coherent tone lies in its own bin and the two beside it; the noise
    that those bins hold, at the mean density of the other bins, is moved
    from the harmonics to the noise, so the harmonic power of a record can
    come out slightly negative.
    """
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 64 or not np.all(np.isfinite(record)):
        raise ValueError("need a finite record of at least 64 points")
    count = record.size
    bins = np.arange(count // 2 + 1) * fs / count
    if not 4 <= tone_bin < bins.size or not band[0] <= bins[tone_bin] <= band[1]:
        raise ValueError("tone must lie in the band")
    spectrum = np.abs(np.fft.rfft((record - record.mean()) * np.hanning(count))) ** 2
    in_band = (bins >= band[0]) & (bins <= band[1])
    index = np.arange(bins.size)
    tone = np.abs(index - tone_bin) <= 3
    lines = np.zeros(bins.size, bool)
    for order in range(2, int(band[1] / bins[tone_bin]) + 1):
        lines |= np.abs(index - order * tone_bin) <= 1
    lines &= in_band & ~tone
    rest = in_band & ~tone & ~lines
    if not np.any(rest):
        raise ValueError("no noise bins in the band")
    density = spectrum[rest].mean()
    signal = spectrum[tone].sum()
    harmonic = spectrum[lines].sum() - density * np.count_nonzero(lines)
    noise = spectrum[rest].sum() + density * np.count_nonzero(lines)
    if noise <= 0:
        raise ValueError("no noise in the band")
    return signal, harmonic, noise


def share(source, reference, signal):
    """Mean added power over the records in dBc, and twice its standard error;
    a share below that bound reads as the bound."""
    added = np.asarray(source) - np.asarray(reference)
    if not np.any(added):
        return -math.inf, -math.inf, False
    resolution = 2 * added.std(ddof=1) / math.sqrt(added.size)
    mean = added.mean()
    floor = 10 * math.log10(resolution / signal) if resolution > 0 else -math.inf
    return (10 * math.log10(max(mean, resolution) / signal), floor, bool(mean <= resolution))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_source(task):
    corner, source = task
    started = time.process_time()
    params, options = with_source(corners.load(corner), source)
    tones = list(bench.TONE_BINS)
    count = len(tones)
    level = 0.5 * bench.FULL_SCALE * 10 ** ((bench.LEVEL_DBFS + 6.0206) / 20)
    records = loop.Records(
        tones + [bench.TONE_BINS[0]] * len(DC_INPUTS),
        [level] * count + [0.0] * len(DC_INPUTS), bench.POINTS,
        ripple=options["ripple"], ripple_hz=RIPPLE_HZ, fixed_edges=options["fixed_edges"],
        seeds=list(range(1, count + len(DC_INPUTS) + 1)), warmup=bench.WARMUP,
        dc=[0.0] * count + list(DC_INPUTS))
    load = loop.simulate(params, records)["load"]
    powers = np.array([split_powers(load[row], tones[row]) for row in range(count)])
    means = load[count:].mean(axis=1)
    tone = np.mean([loop.tone_amplitude(load[row], records.frequencies()[row])
                    for row in range(count)])
    return {
        "corner": corner, "source": source, "powers": powers.tolist(),
        "gain_vv": float((means[2] - means[0]) / (DC_INPUTS[2] - DC_INPUTS[0])),
        "offset_mv": float(means[1] * 1e3),
        "tone_v": float(tone),
        "cpu_s": time.process_time() - started,
    }


def level_dbc(power, signal):
    return 10 * math.log10(power / signal) if power > 0 else -math.inf


def summarise(results):
    """Shares of each source against the ideal run of its corner."""
    table = {}
    for corner in corners.CORNERS:
        base = next(r for r in results if r["corner"] == corner and r["source"] == "ideal")
        base_powers = np.array(base["powers"])
        for result in results:
            if result["corner"] != corner:
                continue
            powers = np.array(result["powers"])
            signal = powers[:, 0].mean()
            tone_rms = result["tone_v"] / math.sqrt(2)
            entry = {
                "gain_vv": result["gain_vv"],
                "gain_share_pct": 100 * (result["gain_vv"] - base["gain_vv"]) / GAIN_AIM,
                "offset_mv": result["offset_mv"],
                "offset_share_mv": result["offset_mv"] - base["offset_mv"],
                "sndr_db": float(np.mean(10 * np.log10(powers[:, 0]
                                                       / (powers[:, 1] + powers[:, 2])))),
                "noise_dbc": 10 * math.log10(powers[:, 2].mean() / signal),
                "distortion_dbc": level_dbc(powers[:, 1].mean(), signal),
                "noise_uvrms": 1e6 * tone_rms * math.sqrt(powers[:, 2].mean() / signal),
                "cpu_s": result["cpu_s"],
            }
            if result["source"] in SCALED:
                # added power back to the source's own size
                for column in (1, 2):
                    powers[:, column] = base_powers[:, column] + (
                        powers[:, column] - base_powers[:, column]) / NOISE_SCALE ** 2
                entry["noise_dbc"] = 10 * math.log10(powers[:, 2].mean() / signal)
                entry["distortion_dbc"] = level_dbc(powers[:, 1].mean(), signal)
                entry["noise_uvrms"] = 1e6 * tone_rms * math.sqrt(powers[:, 2].mean() / signal)
                entry["sndr_db"] = float(np.mean(10 * np.log10(
                    powers[:, 0] / (powers[:, 1] + powers[:, 2]))))
            entry["noise_input_uvrms"] = entry["noise_uvrms"] / result["gain_vv"]
            if result["source"] != "ideal":
                entry["noise_share"] = share(powers[:, 2], base_powers[:, 2], signal)
                entry["distortion_share"] = share(powers[:, 1], base_powers[:, 1], signal)
                entry["total_share"] = share(powers[:, 1] + powers[:, 2],
                                             base_powers[:, 1] + base_powers[:, 2], signal)
                entry["noise_share_input_uvrms"] = (
                    1e6 * tone_rms * 10 ** (entry["noise_share"][0] / 20) / result["gain_vv"])
            table[(corner, result["source"])] = entry
    return table


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def cell(value):
    if not math.isfinite(value[0]):
        return "none"
    return ("below %.0f" % value[0]) if value[2] else "%.1f" % value[0]


def document(table, command, cpu):
    names = dict(SOURCES)
    columns = " | ".join(corners.CORNERS)
    rule = "|" + "---|" * (len(corners.CORNERS) + 1)
    lines = []
    add = lines.append

    def source_table(figure, form):
        add("| Source | " + columns + " |")
        add(rule)
        for source, name in SOURCES:
            row = [form % table[(c, source)][figure] for c in corners.CORNERS]
            add("| %s | %s |" % (name, " | ".join(row)))
        add("")

    add("# Error budget")
    add("")
    add("This document is generated by `model/budget.py` (`%s`) from the loop model with "
        "the block parameters recorded in `tests/cases/model_corner_*.json`, which come "
        "from the run `%s`. Every figure is from the model, taken at the load." % (
            command, corners.source("tt").rsplit(", corner", 1)[0]))
    add("")
    add("## 1. Method")
    add("")
    add("Each source is switched on alone on ideal blocks. The ideal blocks keep the "
        "corner's capacitors, prefilter and phase timing, and have an OTA gain of 1e12, a "
        "settled p4 transfer, no noise, no comparator offset, no switch or filter "
        "resistance, and every bridge edge at one delay (the mean of the current sweep). "
        "The last row of each table is the full model of the `model` bench without "
        "supply ripple. Gain and offset come from three DC records (-0.4, 0 and +0.4 V "
        "differential); noise and distortion from eight records of %d periods at -6 dBFS "
        "on the bench's tones (742 to 1289 Hz). Distortion is the power in band of the "
        "harmonics (each over its own bin and the two beside it, less the noise that "
        "those bins hold), and noise is the rest of the band without the tone." % bench.POINTS)
    add("")
    add("A noise or distortion share is the added in-band power against the ideal run, "
        "paired record by record, over the tone power. Quantization noise changes from "
        "record to record with any change to the loop, so a share below twice the "
        "standard error of that mean is given as that bound (\"below\"). The kT/C and "
        "ota1 noise runs apply their white noise %.0f times larger in amplitude and divide "
        "the added power by %.0f, which holds for noise added at the input of a linear "
        "loop; their SNDR and noise rows are given at the sources' own size." % (
            NOISE_SCALE, NOISE_SCALE ** 2))
    add("")

    add("## 2. Gain and offset")
    add("")
    add("The table below gives the DC gain at the load of the ideal run and each source's "
        "change of it, in percent of the 3.00 V/V aimed at.")
    add("")
    add("| Source | " + columns + " |")
    add(rule)
    for source, name in SOURCES:
        if source == "ideal":
            row = ["%.4f V/V" % table[(c, source)]["gain_vv"] for c in corners.CORNERS]
        else:
            row = ["%+.3f%%" % table[(c, source)]["gain_share_pct"] for c in corners.CORNERS]
        add("| %s | %s |" % (name, " | ".join(row)))
    add("| full model gain | %s |" % " | ".join(
        "%.4f V/V" % table[(c, "all")]["gain_vv"] for c in corners.CORNERS))
    add("")
    loads = [corners.load(c) for c in corners.CORNERS]
    add("The ideal gain is Cs/Cfb (%s) raised by the charge that Cfb draws from the "
        "prefilter each period, 1 + R Cfb fs (%s), which gives %s V/V. The filter "
        "resistance then takes 32/33 of it, and every other source moves it by less "
        "than 0.05%%." % (
            ", ".join("%.4f" % p.gain() for p in loads),
            ", ".join("%.4f" % (1 + p.r_prefilter * p.cfb * loop.FS) for p in loads),
            ", ".join("%.4f" % (p.gain() * (1 + p.r_prefilter * p.cfb * loop.FS))
                      for p in loads)))
    add("")
    add("The offset at the load (mV) of each run is listed below.")
    add("")
    source_table("offset_mv", "%+.3f")

    add("## 3. Noise and distortion")
    add("")
    add("The ideal run's own noise and distortion (dBc) and SNDR (dB) come first in the "
        "table below, then each source's share in dBc as noise and distortion.")
    add("")
    add("| Source | " + columns + " |")
    add(rule)
    add("| ideal blocks: noise, distortion, SNDR | %s |" % " | ".join(
        "%.1f, %s, %.2f" % (table[(c, "ideal")]["noise_dbc"],
                            "%.1f" % table[(c, "ideal")]["distortion_dbc"]
                            if math.isfinite(table[(c, "ideal")]["distortion_dbc"]) else "none",
                            table[(c, "ideal")]["sndr_db"]) for c in corners.CORNERS))
    for source, name in SOURCES[1:]:
        row = ["%s, %s" % (cell(table[(c, source)]["noise_share"]),
                           cell(table[(c, source)]["distortion_share"]))
               for c in corners.CORNERS]
        add("| %s | %s |" % (name, " | ".join(row)))
    add("")
    add("The SNDR (dB) of each run is listed below.")
    add("")
    source_table("sndr_db", "%.2f")
    add("The in-band noise at the load and referred to the input (uVrms, tone and "
        "harmonics left out) is listed below.")
    add("")
    add("| Run | " + columns + " |")
    add(rule)
    for source in ("ideal", "ktc", "ota_noise", "all"):
        row = ["%.1f, %.2f" % (table[(c, source)]["noise_uvrms"],
                               table[(c, source)]["noise_input_uvrms"])
               for c in corners.CORNERS]
        add("| %s | %s |" % (names[source], " | ".join(row)))
    add("")

    add("## 4. Against the rows")
    add("")
    add("The full model is held against the specification's rows below. Only `sndr` "
        "is a row on the model; the others are rows on the transistors, and the model "
        "shows which source takes their margin.")
    add("")
    add("| Row | Limit | " + columns + " | Largest source |")
    add("|---|---|" + "---|" * len(corners.CORNERS) + "---|")

    def largest(key, corner):
        candidates = [(table[(corner, s)][key][0], names[s]) for s, _ in SOURCES
                      if s not in ("ideal", "all") and table[(corner, s)][key][2] is False]
        return max(candidates)[1] if candidates else "none resolved"

    add("| sndr | at least 85 dB at ss_hot | %s | %s at ss_hot |" % (
        " | ".join("%.2f" % table[(c, "all")]["sndr_db"] for c in corners.CORNERS),
        largest("total_share", "ss_hot")))
    add("| closed_loop_gain | 2.85 to 3.15 V/V | %s | %s |" % (
        " | ".join("%.3f" % table[(c, "all")]["gain_vv"] for c in corners.CORNERS),
        max(((abs(table[("ss_hot", s)]["gain_share_pct"]), names[s]) for s, _ in SOURCES
             if s not in ("ideal", "all")))[1] + " at ss_hot"))
    add("| output_offset | within 20 mV (3 sigma, mismatch) | %s | %s at ss_hot |" % (
        " | ".join("%+.2f" % table[(c, "all")]["offset_mv"] for c in corners.CORNERS),
        max(((abs(table[("ss_hot", s)]["offset_share_mv"]), names[s]) for s, _ in SOURCES
             if s not in ("ideal", "all")))[1]))
    def thermal(corner):
        parts = [table[(corner, s)] for s in ("ktc", "ota_noise")]
        value = math.sqrt(sum(p["noise_share_input_uvrms"] ** 2 for p in parts))
        bound = any(p["noise_share"][2] for p in parts)
        return ("below %.1f" if bound else "%.1f") % value

    add("| input_noise | at most 12 uVrms at ss_hot | %s | %s at ss_hot |" % (
        " | ".join(thermal(c) for c in corners.CORNERS),
        max((table[("ss_hot", s)]["noise_share"][0], names[s]) for s in SCALED)[1]))
    add("")
    add("The input_noise figure here is the root sum of the kT/C and ota1 noise shares, "
        "referred to the input by the gain. The bench's own figure (`noise_input_uvrms` of "
        "the `model` bench, the white noise that the model applies) is %s uVrms at the "
        "four corners, and the row itself is the estimate of the `noise` bench from the "
        "OTA's .noise and kT/C." % ", ".join(
            "%.2f" % (corners.load(c).noise_x() / math.sqrt(loop.OSR) * 1e6)
            for c in corners.CORNERS))
    add("")

    add("## 5. Not covered")
    add("")
    add("The budget shares the model's open items: the comparator offset is a fixed "
        "figure, the second integrator and the resonator are ideal, supply ripple reaches "
        "the bridge alone, and the mismatch of the first integrator (the output_offset "
        "row) is not in the model. The runs took %.0f s of CPU in all." % cpu)
    add("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", "-j", type=int, default=1)
    parser.add_argument("--out", default=str(DOCUMENT))
    parser.add_argument("--json", help="write the runs' powers and DC figures to this file")
    parser.add_argument("--reuse", help="write the document from an earlier --json file")
    args = parser.parse_args()
    tasks = [(corner, source) for corner in corners.CORNERS for source, _ in SOURCES]
    try:
        for corner in corners.CORNERS:
            corners.load(corner)
        if args.reuse:
            results = json.loads(pathlib.Path(args.reuse).read_text())
        elif args.jobs <= 1:
            results = [run_source(task) for task in tasks]
        else:
            with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
                results = list(pool.map(run_source, tasks))
        if args.json:
            pathlib.Path(args.json).write_text(json.dumps(results))
        table = summarise(results)
    except (ValueError, KeyError, OSError, StopIteration) as error:
        print("budget: %s" % error, file=sys.stderr)
        return 1
    cpu = sum(result["cpu_s"] for result in results)
    text = document(table, "python3 model/budget.py -j %d" % args.jobs, cpu)
    pathlib.Path(args.out).write_text(text)
    for (corner, source), entry in table.items():
        print("%-8s %-10s gain %.4f offset %+.3f mV sndr %.2f noise %.1f dist %.1f dBc"
              % (corner, source, entry["gain_vv"], entry["offset_mv"], entry["sndr_db"],
                 entry["noise_dbc"], entry["distortion_dbc"]))
    print("# %s written, %.0f s of CPU" % (args.out, cpu))
    return 0


if __name__ == "__main__":
    sys.exit(main())
