# ----------------------------------------------------------------------------
# test_datasheet.py -- sign-off tables of the datasheet
# ----------------------------------------------------------------------------
# The report in tests/cases/datasheet_run is written by hand in the form that
# signoff 1.6c gives, with one row of each kind: met, missed and pending,
# not measured, sampled, stretch.

import json
import os
import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import datasheet  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
CONFIG = CASES / "datasheet_config.toml"
RUN = CASES / "datasheet_run"
DOC = pathlib.Path(datasheet.__file__).resolve().parent / "datasheet.md"


@pytest.fixture
def copies(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    shutil.copy(DOC, tmp_path / "datasheet.md")
    return tmp_path / "run" / "report.json", tmp_path / "datasheet.md"


def generate(report, doc):
    return datasheet.main([str(report), "--config", str(CONFIG), "--doc", str(doc)])


def table_line(text, row):
    lines = [line for line in text.splitlines() if line.startswith("| %s |" % row)]
    assert len(lines) == 1, row
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


def edit_report(report, change):
    data = json.loads(report.read_text())
    change(data)
    report.write_text(json.dumps(data))


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_every_row_gets_its_figures(copies):
    report, doc = copies
    assert generate(report, doc) == 0
    text = doc.read_text()

    gain = table_line(text, "closed_loop_gain")
    assert gain[2:] == ["2.85 to 3.15 V/V", "2.946 to 3.103 V/V", "ff_cold",
                        "tt, ss_hot, ss_cold, ff_cold",
                        "extracted ota1 and sc1, schematic rest", "met"]
    noise = table_line(text, "input_noise")
    assert noise[2:6] == ["at most 12 uVrms", "5.95 uVrms", "ss_hot", "ss_hot"]
    dead = table_line(text, "dead_time_max")
    assert dead[3:5] == ["2.74 to 3.91 ns", "ss_hot"]
    assert dead[6] == "schematic"
    offset = table_line(text, "output_offset")
    assert offset[3:6] == ["-8.87 to 8.13 mV", "tt, 3sigma of 30 samples", "tt"]


def test_model_rows_say_so(copies):
    report, doc = copies
    assert generate(report, doc) == 0
    sndr = table_line(doc.read_text(), "sndr")
    assert sndr[6] == "model, block runs on extracted ota1 and sc1"
    assert sndr[7] == "missed, pending"


def test_missed_pending_and_unmeasured_rows(copies):
    report, doc = copies
    assert generate(report, doc) == 0
    text = doc.read_text()
    power = table_line(text, "drive_load_power")
    assert power[3:5] == ["45.43 to 50.12 mW", "ss_cold"]
    assert power[7] == "missed, pending"
    agreement = table_line(text, "dc_agreement")
    assert agreement[3] == "-"
    assert agreement[6] == "not run"
    assert agreement[7] == "not measured (the command of bench agree exited with status 1)"
    assert "- `drive_load_power`: limit cycle at ss_cold" in text


def test_stretch_rows_have_their_own_table(copies):
    report, doc = copies
    assert generate(report, doc) == 0
    text = doc.read_text()
    stretch = text.index("The stretch rows")
    assert text.index("| sndr_stretch |") > stretch
    assert text.index("| ripple_rejection |") > stretch
    assert table_line(text, "ripple_rejection")[3] == "85.67 to 93.65 dB"
    assert table_line(text, "sndr_stretch")[7] == "missed"


def test_run_is_named_and_text_outside_the_markers_is_kept(copies):
    report, doc = copies
    before = doc.read_text()
    assert generate(report, doc) == 0
    after = doc.read_text()
    assert "`signoff run tests/cases/datasheet_config.toml` (signoff 1.6c, verdict FAIL" in after
    head = before.split(datasheet.BEGIN)[0]
    tail = before.split(datasheet.END)[1]
    assert after.startswith(head) and after.endswith(tail)
    assert generate(report, doc) == 0
    assert doc.read_text() == after


def test_committed_datasheet_has_its_sections():
    datasheet.check_document(DOC.read_text())


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def failing(report, doc):
    before = doc.read_text()
    assert generate(report, doc) == 1
    assert doc.read_text() == before


def test_missing_section_fails(copies):
    report, doc = copies
    text = doc.read_text()
    start = text.index("## 6. ")
    end = text.index("## 7. ")
    doc.write_text(text[:start] + text[end:].replace("## 7. ", "## 6. "))
    failing(report, doc)


def test_misnumbered_section_fails(copies):
    report, doc = copies
    doc.write_text(doc.read_text().replace("## 3. Operating", "## 4. Operating"))
    failing(report, doc)


def test_missing_marker_fails(copies):
    report, doc = copies
    doc.write_text(doc.read_text().replace(datasheet.END, ""))
    failing(report, doc)


def test_unparsed_row_fails(copies):
    report, doc = copies

    def garble(data):
        data["checks"]["spec"]["items"][2]["text"] = "84.1 percent at ss_cold"
    edit_report(report, garble)
    failing(report, doc)


def test_row_left_out_of_the_report_fails(copies):
    report, doc = copies

    def drop(data):
        items = data["checks"]["spec"]["items"]
        data["checks"]["spec"]["items"] = [item for item in items if item["name"] != "dead_time_min"]
    edit_report(report, drop)
    failing(report, doc)


def test_stretch_row_left_out_fails(copies):
    report, doc = copies

    def drop(data):
        notes = data["checks"]["spec"]["notes"]
        data["checks"]["spec"]["notes"] = [note for note in notes if "ripple_rejection" not in note]
    edit_report(report, drop)
    failing(report, doc)


def test_unknown_status_fails(copies):
    report, doc = copies

    def odd(data):
        data["checks"]["spec"]["items"][0]["status"] = "waived"
    edit_report(report, odd)
    failing(report, doc)


def test_report_without_spec_check_fails(copies):
    report, doc = copies
    edit_report(report, lambda data: data["checks"].pop("spec"))
    failing(report, doc)


def test_garbled_report_fails(copies):
    report, doc = copies
    report.write_text(report.read_text()[:200])
    failing(report, doc)
    report.unlink()
    failing(report, doc)


def test_value_text_forms():
    parsed = datasheet.parse_value_text("2.83098 (at least 2.805, at most 2.862) at ff_cold; "
                                        "3 values from 2.831 to 2.8315")
    assert (parsed["value"], parsed["low"], parsed["high"]) == (2.83098, 2.831, 2.8315)
    assert parsed["where"] == "ff_cold"
    parsed = datasheet.parse_value_text("0.59 % of FS (at most 2) at tt; 4 values from 0.59 to 0.91")
    assert (parsed["low"], parsed["high"], parsed["count"]) == (0.59, 0.91, 4)
    assert datasheet.parse_value_text("there is no [[bench]] named agree yet") is None
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_value_text("5 dB (at least 1) at tt; 2 values from 6 to 7")
