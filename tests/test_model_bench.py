# ----------------------------------------------------------------------------
# test_model_bench.py -- block results of the model bench
# ----------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import bench  # noqa: E402
import loop  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent


def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* corner\n.include %s\n" % (CASES / "model_parameters_cap_high.spice"))
    return path.read_text()


# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

def test_capacitors_from_netlist(tmp_path):
    # 2.5 fF/um2 and 0.05 um of edge growth in the case's parameter file
    caps = bench.capacitor_set((CASES / "model_netlist.spice").read_text(), header(tmp_path))
    unit = 2.5e-15 * 9.9 * 9.9
    tee = unit * unit / (2 * unit + 2.5e-15 * 19.9 * 9.9)
    expected = {
        "cs": 50 * unit, "cfb": 2 * unit, "ci1": 2.5e-15 * 20.05 * 40.05, "cg": tee,
        "cs2": 4 * 2.5e-15 * 4.9 ** 2, "ci2": 24 * 2.5e-15 * 4.9 ** 2,
        "cx": unit, "c1": 2.5e-15 * 9.9 * 19.9, "c2": 2.5e-15 * 19.9 ** 2,
        "cp": 2.5e-15 * 4.9 ** 2, "csum_extra": 20e-15,
    }
    for name, value in expected.items():
        assert caps[name] == pytest.approx(value, rel=1e-9), name


def test_missing_capacitor_fails(tmp_path):
    text = (CASES / "model_netlist.spice").read_text()
    text = "\n".join(line for line in text.splitlines() if " fb " not in line)
    with pytest.raises(bench.BenchError, match="fb"):
        bench.capacitor_set(text, header(tmp_path))


def test_missing_cap_corner_fails():
    with pytest.raises(bench.BenchError):
        bench.capacitor_set((CASES / "model_netlist.spice").read_text(), "* no includes\n")


# ----------------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------------

def test_sweep_table_in_current_order():
    figures = bench.parse_figures((CASES / "model_deadtime.log").read_text(),
                                  bench.SWEEP_NAMES + ["ron_p_ohm"], "case")
    table = bench.sweep_table(figures)
    assert list(table["outp_rise"]) == [2.77, 3.00, 3.56, 4.40, 4.51,
                                        4.59, 4.60, 4.63, 4.69, 4.76]
    assert table["outn_rise"][0] == 4.42 and table["outn_rise"][-1] == 2.39
    params = loop.Parameters(edges=table)
    # the hard edge of outp at 40 mA out of it, the soft one of outn into it
    assert params.edge_delay("outp_rise", 40e-3) == pytest.approx(4.76e-9)
    assert params.edge_delay("outn_rise", 40e-3) == pytest.approx(2.39e-9)


@pytest.mark.parametrize("change", [
    ("node_outp_fall_m20ma_ns = 4.69\n", ""),
    ("node_outp_fall_m20ma_ns = 4.69", "node_outp_fall_m20ma_ns = 4.6.9"),
    ("node_outp_fall_m20ma_ns = 4.69", "node_outp_fall_m20ma_ns = nan"),
    ("ron_p_ohm = 0.887\n", "ron_p_ohm = 0.887\nron_p_ohm = 0.901\n"),
])
def test_garbled_or_missing_figure_fails(change):
    text = (CASES / "model_deadtime.log").read_text()
    assert change[0] in text
    with pytest.raises(bench.BenchError):
        bench.parse_figures(text.replace(change[0], change[1]),
                            bench.SWEEP_NAMES + ["ron_p_ohm"], "case")


def test_simulator_error_fails():
    with pytest.raises(bench.BenchError):
        bench.check_log("Doing analysis\nError: no such vector vi1\n", "case")
    bench.check_log("Warning: vdd is shorted\nmissing_large0 = 0.01\n", "case")


def test_failed_deck_fails(tmp_path):
    (tmp_path / ".spiceinit").write_text(bench.SPICEINIT)
    deck = "* broken\nxbad a 0 nosuchcell\nr1 a 0 1k\n.op\n.end\n"
    with pytest.raises(bench.BenchError):
        bench.run_deck(tmp_path, "broken", deck, ["anything"])


def test_deck_without_its_figure_fails(tmp_path):
    (tmp_path / ".spiceinit").write_text(bench.SPICEINIT)
    deck = ("* quiet\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"other_v = 1\"\n"
            ".endc\n.end\n")
    with pytest.raises(bench.BenchError, match="no figure"):
        bench.run_deck(tmp_path, "quiet", deck, ["wanted_v"])
    assert bench.run_deck(tmp_path, "quiet", deck, ["other_v"]) == {"other_v": 1.0}


def test_bench_without_signoff_environment_exits_nonzero():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, "model/bench.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout


def test_feedback_deck_holds_balanced_inputs():
    # x of +0.4 V and the prefilter nodes at 51/18 times that, a side each
    deck = bench.feedback_deck()
    assert "vinp   vinps  0     {1.65+0.2000}" in deck
    assert "vpn    vpns   0     {vdd/2-0.5667}" in deck
    assert "vqp    vpps   pp    0" in deck and "vqn    vpns   pn    0" in deck
    for name in bench.FEEDBACK_FIGURES:
        assert 'echo "%s = ' % name in deck
    assert sorted(bench.FEEDBACK_FIGURES) == ["cfb_load0_f", "cfb_load1_f",
                                              "t_fb0_ns", "t_fb1_ns"]
