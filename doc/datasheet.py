#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet.py -- sign-off tables of the datasheet from a report
# ----------------------------------------------------------------------------
"""Rewrites the sign-off tables of doc/datasheet.md from the report.json of
`signoff run`. The source of each figure is read from the cells of the row's
bench in the same run folder. A row that the report leaves out, an item text
of an unknown form, or a missing section or marker of the document stops
the script and leaves the document as it was.
"""

import argparse
import hashlib
import json
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
BEGIN = "<!-- datasheet.py: sign-off tables begin -->"
END = "<!-- datasheet.py: sign-off tables end -->"
SECTIONS = ("Description", "Ports", "Operating conditions", "Sign-off figures",
            "Plots", "Overload and recovery", "Layout")

# command benches that hold the loop model
MODEL_BENCHES = {"model": "model", "agree": "model against transistors"}

VALUE_TEXT = re.compile(
    r"^(?P<value>[-+]?(?:\d+\.?\d*(?:e[-+]?\d+)?|nan|inf))(?: (?P<unit>[^()]+?))?"
    r" \((?P<limits>at (?:least|most) [^)]*|no limit)\) at (?P<where>[^;]+?)"
    r"(?:; (?P<count>\d+) values from (?P<low>\S+) to (?P<high>[^,\s]+)"
    r"(?:, (?P<outside>\d+) outside)?)?$", re.IGNORECASE)
STRETCH_NOTE = re.compile(
    r"^stretch row (?P<name>[\w.+-]+), (?P<status>met|missed|measured|not measured)"
    r"(?P<schematic> on the schematic)?: (?P<text>.*)$")
EXTRACTED = re.compile(r"^\* (\w+), extracted\b.*$", re.MULTILINE)
SECTION = re.compile(r"^## (\d+)\. (.+?)\s*$", re.MULTILINE)


class DatasheetError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def load_config(path, seen=()):
    """Rows and corners of a configuration, its includes first."""
    path = pathlib.Path(path)
    if path in seen:
        raise DatasheetError("%s includes itself" % path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError("configuration %s: %s" % (path, error))
    rows, corners = [], []
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        more_rows, more_corners = load_config(ROOT / name, seen + (path,))
        rows += more_rows
        corners += more_corners
    corners += data.get("corner", [])
    for spec in data.get("spec", []):
        if "name" not in spec or "figure" not in spec:
            raise DatasheetError("configuration %s: a [[spec]] row has no name or figure" % path)
        rows.append(spec)
    return rows, corners


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def load_report(path):
    path = pathlib.Path(path)
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError("report %s: %s" % (path, error))
    for key in ("version", "verdict", "checks", "inputs"):
        if key not in report:
            raise DatasheetError("report %s has no %s" % (path, key))
    spec = report["checks"].get("spec")
    if not spec or spec.get("status") not in ("pass", "fail", "error", "open"):
        raise DatasheetError("report %s has no spec check that ran" % path)
    return report


def parse_value_text(text):
    """Figures of an item text such as '2.946 V/V (at least 2.85, at most
    3.15) at ff_cold; 4 values from 2.946 to 3.103', or None for a text that
    carries no value (a row that was not measured)."""
    match = VALUE_TEXT.match(text.strip())
    if not match:
        return None
    value = float(match.group("value"))
    low = high = value
    if match.group("count"):
        low, high = float(match.group("low")), float(match.group("high"))
        # the range is printed to 5 digits and the worst value to 7
        slack = 1e-4 * max(abs(low), abs(high))
        if not low - slack <= value <= high + slack:
            raise DatasheetError("item text %r: worst value outside its range" % text)
    return {"value": value, "low": low, "high": high, "where": match.group("where"),
            "count": int(match.group("count") or 1), "outside": int(match.group("outside") or 0)}


def row_results(rows, report):
    """State and figures of every row, from the spec items and notes."""
    spec = report["checks"]["spec"]
    items = {}
    for item in spec.get("items", []):
        if item.get("status") not in ("pass", "fail", "error"):
            raise DatasheetError("item %s has status %r" % (item.get("name"), item.get("status")))
        items[item["name"]] = item
    stretch = {}
    for note in spec.get("notes", []):
        match = STRETCH_NOTE.match(note)
        if match:
            stretch[match.group("name")] = match

    results = {}
    for row in rows:
        name = row["name"]
        if row.get("stretch"):
            note = stretch.get(name)
            if note is None:
                raise DatasheetError("stretch row %s is not in the report" % name)
            figures = parse_value_text(note.group("text"))
            if note.group("status") != "not measured" and figures is None:
                raise DatasheetError("stretch row %s: unparsed text %r" % (name, note.group("text")))
            state = note.group("status")
            results[name] = {"figures": figures, "state": state, "pending": None,
                             "fault": None if figures else note.group("text")}
            continue

        item = items.get(name)
        if item is None:
            raise DatasheetError("row %s is not in the report" % name)
        figures = parse_value_text(item["text"])
        if figures is None and "has no layout yet" in item["text"]:
            schematic = items.get(name + "/schematic")
            if schematic is not None:
                figures = parse_value_text(schematic["text"])
        if item["status"] == "pass" and figures is None:
            raise DatasheetError("row %s passed with an unparsed text %r" % (name, item["text"]))
        if figures is None:
            state = "not measured"
        else:
            state = "met" if item["status"] == "pass" else "missed"
        results[name] = {"figures": figures, "state": state, "pending": item.get("pending"),
                         "fault": None if figures else item["text"]}
    return results


def bench_source(bench, run_folder):
    """Model or transistors, and which cells were extracted, from the cells
    that the run of this bench simulated."""
    found = sorted((run_folder / "spec" / bench).glob("*/cells.spice"))
    if not found:
        return "not run"
    extracted = sorted(set(EXTRACTED.findall(found[0].read_text())))
    if len(extracted) > 1:
        cells = "extracted %s and %s" % (", ".join(extracted[:-1]), extracted[-1])
    elif extracted:
        cells = "extracted " + extracted[0]
    else:
        cells = "schematic"
    if bench in MODEL_BENCHES:
        return "%s, block runs on %s" % (MODEL_BENCHES[bench], cells)
    if extracted:
        return cells + ", schematic rest"
    return cells


def run_sentence(report, report_path, config):
    digest = hashlib.sha256(json.dumps(report["inputs"], sort_keys=True).encode()).hexdigest()
    commit = matching_commit(report["inputs"])
    words = ("`signoff run %s` (signoff %s, verdict %s, inputs digest %s%s)"
             % (display(config), report["version"], report["verdict"], digest[:12],
                ", the tree of commit %s" % commit if commit else ""))
    return ("The tables below were generated by `doc/datasheet.py` from `%s`, the report of %s. "
            % (display(report_path), words))


def matching_commit(inputs):
    """Short hash of HEAD when every tracked input of the run equals its
    committed copy, else None."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return None
    tracked = 0
    for path, digest in inputs.items():
        shown = subprocess.run(["git", "show", "HEAD:%s" % path], cwd=ROOT,
                               capture_output=True, check=False)
        if shown.returncode != 0:
            continue
        tracked += 1
        if hashlib.sha256(shown.stdout).hexdigest() != digest:
            return None
    return head if tracked else None


def display(path):
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def number(value):
    return "%.4g" % value


def limit_text(row):
    unit = (" " + row["unit"]) if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return "%s to %s%s" % (number(low), number(high), unit)
    if low is not None:
        return "at least %s%s" % (number(low), unit)
    if high is not None:
        return "at most %s%s" % (number(high), unit)
    return "printed only"


def figure_text(row, figures):
    if figures is None:
        return "-", "-"
    unit = (" " + row["unit"]) if row.get("unit") else ""
    if figures["count"] > 1 and figures["low"] != figures["high"]:
        span = "%s to %s%s" % (number(figures["low"]), number(figures["high"]), unit)
    else:
        span = "%s%s" % (number(figures["value"]), unit)
    return span, figures["where"]


def state_text(result):
    state = result["state"]
    if result["fault"]:
        state += " (%s)" % result["fault"].rstrip(".")
    if result["pending"]:
        state += ", pending"
    return state


def table(rows, results, corners, run_folder):
    lines = ["| Row | Specification | Limit | Figure | Worst at | Corners | Source | State |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        result = results[row["name"]]
        span, where = figure_text(row, result["figures"])
        # sampled rows run at the typical corner unless they name others
        named = row.get("corners") or [corner["name"] for corner in corners
                                       if not row.get("samples") or corner.get("process") == "tt"]
        bench = row["figure"].rpartition(".")[0]
        lines.append("| %s | %s | %s | %s | %s | %s | %s | %s |" % (
            row["name"], row.get("about", "").replace("|", "/"), limit_text(row), span, where,
            ", ".join(named), bench_source(bench, run_folder), state_text(result)))
    return lines


def tables(rows, corners, report, report_path, config):
    results = row_results(rows, report)
    run_folder = pathlib.Path(report_path).resolve().parent
    binding = [row for row in rows if not row.get("stretch")]
    stretch = [row for row in rows if row.get("stretch")]
    lines = [run_sentence(report, report_path, config)
             + "Every binding row of the sign-off configuration, with its figure over the "
             "corners it names, is listed in the following table. \"Worst at\" is the corner "
             "of the figure nearest its limit.", ""]
    lines += table(binding, results, corners, run_folder)
    pending = [(row["name"], results[row["name"]]["pending"]) for row in binding
               if results[row["name"]]["pending"]]
    if pending:
        lines += ["", "The rows below were open in the pending list of that run, "
                  "with the reasons it gives:", ""]
        lines += ["- `%s`: %s" % (name, reason) for name, reason in pending]
    if stretch:
        lines += ["", "The stretch rows are printed and gate nothing. Their figures from the "
                  "same run are listed in the following table.", ""]
        lines += table(stretch, results, corners, run_folder)
    return lines


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def check_document(text):
    found = [title for _, title in SECTION.findall(text)]
    missing = [title for title in SECTIONS if title not in found]
    if missing:
        raise DatasheetError("the datasheet has no section %s" % ", ".join(missing))
    numbers = [int(number) for number, _ in SECTION.findall(text)]
    if numbers != list(range(1, len(numbers) + 1)):
        raise DatasheetError("the datasheet's sections are not numbered 1 to %d in order"
                             % len(numbers))
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise DatasheetError("the datasheet needs one %s and one %s after it" % (BEGIN, END))


def rewrite(text, lines):
    check_document(text)
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description="sign-off tables of doc/datasheet.md")
    parser.add_argument("report", nargs="?", default=ROOT / "build/signoff/calmloop/report.json")
    parser.add_argument("--config", default=ROOT / "signoff/calmloop.toml")
    parser.add_argument("--doc", default=ROOT / "doc/datasheet.md")
    args = parser.parse_args(argv)
    try:
        rows, corners = load_config(args.config)
        report = load_report(args.report)
        doc = pathlib.Path(args.doc)
        text = doc.read_text()
        updated = rewrite(text, tables(rows, corners, report, args.report, args.config))
    except (DatasheetError, OSError) as error:
        print("datasheet: %s" % error, file=sys.stderr)
        return 1
    if updated != text:
        doc.write_text(updated)
    print("datasheet: %d rows from %s" % (len(rows), display(args.report)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
