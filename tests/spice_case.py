# ----------------------------------------------------------------------------
# spice_case.py -- run a case deck with measurement lines inlined
# ----------------------------------------------------------------------------

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")


def run_case(case, include, folder, replace=()):
    """Inline benches/INCLUDE into tests/cases/CASE as signoff does, apply the
    replacements, run ngspice in FOLDER and return the figures and stdout."""
    deck = (ROOT / "tests" / "cases" / case).read_text()
    line = ".include ../../benches/" + include
    assert line in deck
    deck = deck.replace(line, (ROOT / "benches" / include).read_text())
    for old, new in replace:
        assert old in deck
        deck = deck.replace(old, new)
    (folder / "case.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder,
                            capture_output=True, text=True, check=False)
    figures = {}
    for text in result.stdout.splitlines():
        match = FIGURE.match(text.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout
