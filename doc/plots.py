#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py -- datasheet plots and the efficiency sweep
# ----------------------------------------------------------------------------
"""Plots of doc/datasheet.md, one subcommand each:

    spectrum RUN           load spectrum at -6 dBFS from the loop model, with the
                           block runs of a model bench run folder (spec/model/CORNER)
    efficiency-runs        whole-driver runs at tt over DC input, into efficiency_tt.csv
    efficiency             efficiency against load power from efficiency_tt.csv
    corners REPORT         main rows against corner from a sign-off report

The plots need matplotlib, which the tests do not.
"""

import argparse
import csv
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
BUILD = ROOT / "build" / "datasheet"
sys.path.insert(0, str(ROOT / "model"))

FULL_SCALE_LOAD = 2.4
LEVEL_DBFS = -6.0
TONE_BIN = 25
POINTS = 2 ** 17
WARMUP = 4096
LEVELS = (0.05, 0.1, 0.2, 0.3, 0.42, 0.6)
LOAD_OHM = 32.0
EFFICIENCY_DATA = DOC / "efficiency_tt.csv"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)")

# rows of the corner plot: figure title, rows, unit
CORNER_PANELS = (
    ("closed-loop gain at the load", ("closed_loop_gain",), "V/V"),
    ("efficiency at 50 mW", ("efficiency",), "%"),
    ("gate dead time, shortest and longest", ("dead_time_min", "dead_time_max"), "ns"),
    ("input-referred noise (estimate)", ("input_noise",), "uVrms"),
)


class PlotError(RuntimeError):
    pass


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed (pip install matplotlib)")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def shown(path):
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def figures_of(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


# ----------------------------------------------------------------------------
# Spectrum from the loop model
# ----------------------------------------------------------------------------

def model_parameters(run_folder):
    """Block parameters of the loop model, from fresh block runs on the
    header and netlist that a model bench run used."""
    import bench

    run_folder = pathlib.Path(run_folder)
    header, netlist = run_folder / "header.spice", run_folder / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise PlotError("%s is missing; give a folder spec/model/CORNER of a model run" % path)
    text = header.read_text()
    temp = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.MULTILINE)
    if not temp or not vdd:
        raise PlotError("%s gives no .temp or vdd" % header)
    scratch = BUILD / "spectrum" / run_folder.name
    scratch.mkdir(parents=True, exist_ok=True)
    env = {"SIGNOFF_DIR": str(scratch), "SIGNOFF_HEADER": str(header),
           "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": vdd.group(1),
           "SIGNOFF_TEMP": temp.group(1), "SIGNOFF_CORNER": run_folder.name}
    try:
        params, _ = bench.block_parameters(env)
    except bench.BenchError as error:
        raise PlotError("block runs: %s" % error)
    return params


def spectrum(run_folder, out):
    import loop

    params = model_parameters(run_folder)
    corner = pathlib.Path(run_folder).name
    amplitude = 0.5 * 0.8 * 10 ** ((LEVEL_DBFS + 6.0206) / 20)
    records = loop.Records([TONE_BIN], amplitude, POINTS, seeds=[1], warmup=WARMUP)
    load = loop.simulate(params, records)["load"][0]
    sndr = loop.sndr_db(load, TONE_BIN)

    window = np.hanning(load.size)
    amplitude_v = 2 * np.abs(np.fft.rfft((load - load.mean()) * window)) / window.sum()
    frequency = np.arange(amplitude_v.size) * loop.FS / load.size
    level = 20 * np.log10(np.maximum(amplitude_v, 1e-12) / FULL_SCALE_LOAD)

    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    axes.semilogx(frequency[1:], level[1:], linewidth=0.5, color="tab:blue")
    axes.axvspan(*loop.BAND, color="tab:green", alpha=0.08, label="20 Hz to 20 kHz")
    axes.set_xlim(10, loop.FS / 2)
    axes.set_ylim(-180, 10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("load amplitude (dBFS, 2.4 V peak)")
    axes.set_title("Load spectrum at -6 dBFS, %.0f Hz, loop model at %s: SNDR %.1f dB"
                   % (frequency[TONE_BIN], corner, sndr))
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    print("spectrum: %s, sndr_db = %.2f at %s" % (shown(out), sndr, corner))


# ----------------------------------------------------------------------------
# Efficiency against load power
# ----------------------------------------------------------------------------

def efficiency_runs(out_folder, simulate=True):
    """One whole-driver run at tt for each DC level, through the idle bench,
    whose figures hold the supply power and the mean square load voltage
    over the window that the drive bench uses for efficiency."""
    levels = ",".join("%g" % level for level in LEVELS)
    command = ["signoff", "sim", "signoff/calmloop.toml", "idle", "--corner", "tt",
               "--at", "xdc=" + levels, "-j", "2", "--out", str(out_folder)]
    # The idle row misses at every level but zero, so status 1 is expected;
    # every run must still print its figures.
    if simulate:
        result = subprocess.run(command, cwd=ROOT)
        if result.returncode not in (0, 1):
            raise PlotError("signoff sim exit status %d" % result.returncode)

    rows = []
    for run in sorted((pathlib.Path(out_folder) / "spec" / "idle").glob("tt*")):
        deck = (run / "run.sp").read_text()
        levels_set = re.findall(r"^\.param\s+xdc\s*=\s*(\S+)", deck, re.MULTILINE)
        figures = figures_of((run / "run.log").read_text())
        missing = [name for name in ("power_mw", "vload2_v", "load_offset_mv") if name not in figures]
        if not levels_set or missing:
            raise PlotError("%s: no xdc or no %s" % (run, ", ".join(missing)))
        xdc = float(levels_set[-1])
        load_mw = figures["vload2_v"] / LOAD_OHM * 1e3
        rows.append((xdc, load_mw, figures["power_mw"], 100 * load_mw / figures["power_mw"],
                     figures["load_offset_mv"] * 1e-3 / xdc))
    if sorted(row[0] for row in rows) != sorted(LEVELS):
        raise PlotError("runs found for %s, not for every level of %s"
                        % ([row[0] for row in rows], LEVELS))

    rows.sort()
    with open(EFFICIENCY_DATA, "w", newline="") as handle:
        handle.write("# efficiency_tt.csv -- whole driver at tt against DC input\n"
                     "# Written by doc/plots.py efficiency-runs from: %s\n"
                     "# Transistors, ota1 and sc1 extracted. Load power is the mean square load\n"
                     "# voltage over 32 ohm and supply power the drive bench's, over the last\n"
                     "# 128 of 256 periods.\n" % " ".join(command[:8]))
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["xdc_v", "p_load_mw", "p_supply_mw", "efficiency_pct", "gain_vv"])
        for row in rows:
            writer.writerow(["%g" % row[0]] + ["%.4f" % value for value in row[1:]])
    print("efficiency: %d runs into %s" % (len(rows), shown(EFFICIENCY_DATA)))


def read_efficiency():
    try:
        lines = [line for line in EFFICIENCY_DATA.read_text().splitlines()
                 if line and not line.startswith("#")]
    except OSError as error:
        raise PlotError("%s (make efficiency-sweep writes it)" % error)
    table = list(csv.DictReader(lines))
    if not table:
        raise PlotError("%s holds no runs" % EFFICIENCY_DATA)
    return [{key: float(value) for key, value in row.items()} for row in table]


def efficiency(out):
    table = read_efficiency()
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.0, 3.2))
    axes.semilogx([row["p_load_mw"] for row in table], [row["efficiency_pct"] for row in table],
                  "o-", color="tab:blue", markersize=4)
    for row in table:
        axes.annotate("%g V" % row["xdc_v"], (row["p_load_mw"], row["efficiency_pct"]),
                      textcoords="offset points", xytext=(-6, 7), fontsize=7)
    axes.hlines(70, 35, 70, color="tab:red", linewidth=1.2, label="efficiency row: 70% at 50 mW")
    axes.axvline(50, color="gray", linewidth=0.8, linestyle=":")
    axes.set_ylim(0, 100)
    axes.set_xlabel("load power (mW, 32 ohm)")
    axes.set_ylabel("efficiency (%)")
    axes.set_title("Efficiency against load power, DC input, transistors at tt")
    axes.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    print("efficiency: %s" % shown(out))


# ----------------------------------------------------------------------------
# Main rows against corner
# ----------------------------------------------------------------------------

def corners(report, out):
    import datasheet

    values = pathlib.Path(report).resolve().parent / "spec" / "values.csv"
    try:
        datasheet.load_report(report)
        table = list(csv.DictReader(values.read_text().splitlines()))
    except (datasheet.DatasheetError, OSError) as error:
        raise PlotError(str(error))
    rows, corner_list = datasheet.load_config(ROOT / "signoff" / "calmloop.toml")
    order = [corner["name"] for corner in corner_list]
    limits = {row["name"]: row for row in rows}

    plt = pyplot()
    figure, grid = plt.subplots(2, 2, figsize=(6.4, 4.6))
    for axes, (title, names, unit) in zip(grid.flat, CORNER_PANELS):
        for name in names:
            points = {line["where"]: float(line["value"]) for line in table if line["row"] == name}
            if not points:
                raise PlotError("%s holds no values of row %s" % (values, name))
            unknown = set(points) - set(order)
            if unknown:
                raise PlotError("row %s has values at %s, not a corner" % (name, ", ".join(unknown)))
            present = [corner for corner in order if corner in points]
            axes.plot([order.index(corner) for corner in present],
                      [points[corner] for corner in present],
                      "o", markersize=5, label=name if len(names) > 1 else None)
            for bound in ("min", "max"):
                if limits[name].get(bound) is not None:
                    axes.axhline(limits[name][bound], color="tab:red", linewidth=0.8,
                                 linestyle="--")
        axes.set_xticks(range(len(order)), order)
        axes.set_xlim(-0.5, len(order) - 0.5)
        axes.set_title(title)
        axes.set_ylabel(unit)
        if len(names) > 1:
            axes.legend(fontsize=7)
    figure.suptitle("Main rows against corner (dashed: limits)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    print("corners: %s" % shown(out))


def main(argv=None):
    parser = argparse.ArgumentParser(description="plots of the datasheet")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("spectrum")
    command.add_argument("run")
    command.add_argument("--out", default=DOC / "spectrum.png", type=pathlib.Path)
    command = commands.add_parser("efficiency-runs")
    command.add_argument("--out", default=BUILD / "efficiency", type=pathlib.Path)
    command.add_argument("--collect", action="store_true",
                         help="read the runs already in --out instead of simulating")
    command = commands.add_parser("efficiency")
    command.add_argument("--out", default=DOC / "efficiency.png", type=pathlib.Path)
    command = commands.add_parser("corners")
    command.add_argument("report")
    command.add_argument("--out", default=DOC / "corners.png", type=pathlib.Path)
    args = parser.parse_args(argv)

    sys.path.insert(0, str(DOC))
    try:
        if args.command == "spectrum":
            spectrum(args.run, args.out.resolve())
        elif args.command == "efficiency-runs":
            efficiency_runs(args.out, simulate=not args.collect)
        elif args.command == "efficiency":
            efficiency(args.out.resolve())
        else:
            corners(args.report, args.out.resolve())
    except PlotError as error:
        print("plots: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
