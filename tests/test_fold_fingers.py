# ----------------------------------------------------------------------------
# test_fold_fingers.py -- known answers for the finger folding
# ----------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import fold_fingers  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "fold_case.spice").read_text()


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def test_fingers_fold_with_areas_per_net():
    folded = devices(fold_fingers.fold(CASE))
    fets = [words for words in folded if "nfet" in words[5]]
    assert len(fets) == 1
    words = fets[0]
    assert words[1:5] == ["a", "g", "b", "vss"]
    values = params(words)
    assert float(values["w"]) == pytest.approx(30)
    assert values["nf"] == "3"
    # net a: 1.45 + 1.45 + 1.45, net b: 2.9 + 2.9 + 1450
    assert float(values["ad"]) == pytest.approx(4.35)
    assert float(values["as"]) == pytest.approx(1455.8)
    assert float(values["pd"]) == pytest.approx(30.87)
    assert float(values["ps"]) == pytest.approx(51.45)


def test_dummy_keeps_its_junctions_once():
    folded = devices(fold_fingers.fold(CASE))
    dummy = [words for words in folded if "pfet" in words[5]][0]
    values = params(dummy)
    assert float(values["ad"]) == pytest.approx(2)
    assert float(values["as"]) == pytest.approx(2)


def test_other_lines_pass_unchanged():
    folded = fold_fingers.fold(CASE)
    assert "X4 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10" in folded
    assert "C0 a vss 1.5f" in folded


def test_transistor_without_width_fails():
    with pytest.raises(ValueError):
        fold_fingers.fold(CASE.replace(" w=10 l=1\nX1", " l=1\nX1"))


def test_garbled_parameter_fails():
    with pytest.raises(ValueError):
        fold_fingers.fold(CASE.replace("ad=2.9 pd=20.58", "ad=2.9 20.58"))


def test_file_without_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "fold_fingers.py"),
                             str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0
