# ----------------------------------------------------------------------------
# corners.py -- recorded block parameters of the model bench
# ----------------------------------------------------------------------------
"""Block parameters of the four corners, kept as test cases.

`python3 model/corners.py RUN` reads a finished run of the model bench
(the `spec/model/CORNER` folders that signoff sim leaves) back through the
bench's own parsing and writes tests/cases/model_corner_CORNER.json, so that
the longer model runs need no block simulation.
"""

import argparse
import json
import pathlib
import sys
import tomllib

import numpy as np

import bench
import loop

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "calmloop.limits.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def conditions(corner):
    """Supply and temperature of a corner of the limits file."""
    table = tomllib.loads(LIMITS.read_text())
    for entry in table.get("corner", []):
        if entry.get("name") == corner:
            return float(entry["vdd"]), float(entry["temp"])
    raise ValueError("corner %s is not in %s" % (corner, LIMITS.name))


def case_path(corner):
    return CASES / ("model_corner_%s.json" % corner)


def to_json(params, source):
    values = {}
    for name, value in vars(params).items():
        if name == "edges":
            value = {kind: [float(x) for x in table] for kind, table in value.items()}
        elif isinstance(value, (tuple, list, np.ndarray)):
            value = [float(x) for x in value]
        elif isinstance(value, (np.floating, np.integer)):
            value = float(value)
        values[name] = value
    return {"generator": "model/corners.py", "source": source, "parameters": values}


def from_json(data):
    values = dict(data["parameters"])
    values["edges"] = {kind: np.array(table, dtype=float)
                       for kind, table in values["edges"].items()}
    values["settle_moves"] = tuple(values["settle_moves"])
    values["settle_missing"] = tuple(values["settle_missing"])
    return loop.Parameters(**values)


def load(corner):
    """Parameters of a corner from its recorded case file."""
    path = case_path(corner)
    if not path.is_file():
        raise FileNotFoundError("%s is missing: record it with model/corners.py RUN"
                                % path.relative_to(ROOT))
    return from_json(json.loads(path.read_text()))


def source(corner):
    return json.loads(case_path(corner).read_text())["source"]


def record(run, corners, label):
    run = pathlib.Path(run)
    for corner in corners:
        folder = run / "spec" / "model" / corner
        vdd, temp = conditions(corner)
        params, _ = bench.recorded_parameters(folder, vdd, temp)
        data = to_json(params, "%s, corner %s" % (label, corner))
        case_path(corner).write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
        print("%s: %s" % (corner, case_path(corner).relative_to(ROOT)))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="output folder of signoff sim ... model")
    parser.add_argument("--corner", default=",".join(CORNERS))
    parser.add_argument("--label", required=True,
                        help="how the case files name the run, e.g. its command")
    args = parser.parse_args()
    try:
        record(args.run, args.corner.split(","), args.label)
    except (bench.BenchError, OSError, ValueError, KeyError) as error:
        print("corners: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
