# ----------------------------------------------------------------------------
# test_datasheet.py  Pieces of the datasheet builder on small cases
# ----------------------------------------------------------------------------

import hashlib
import json
import re
import subprocess
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from pura import datasheet
from pura.datasheet import DatasheetError

CASES = Path(__file__).parent / "cases"
VALUES = CASES / "signoff_values.csv"
REPORT = CASES / "signoff_report.json"


@pytest.fixture
def values():
    return datasheet.read_values(VALUES)


@pytest.fixture
def specs():
    return {spec["name"]: spec for spec in datasheet.read_config(datasheet.CONFIG)["spec"]}


def reversed_values(tmp_path):
    lines = VALUES.read_text().splitlines()
    path = tmp_path / "values.csv"
    path.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    return datasheet.read_values(path)


# ------------------------------------------------ conditions and numbers

def test_condition_with_parameters():
    assert datasheet.parse_where("ss lcoil=0.5 range_hi=1 temp=70") == ("ss", {"lcoil": 0.5, "range_hi": 1, "temp": 70})


def test_condition_of_a_statistic():
    assert datasheet.parse_where("tt lcoil=0.9, 3sigma of 30 samples") == ("tt", {"lcoil": 0.9})


def test_condition_without_corner_fails():
    with pytest.raises(DatasheetError, match="names no corner"):
        datasheet.parse_where("lcoil=0.5 range_hi=0")


def test_spice_values():
    assert datasheet.spice_number("20p", "x") == pytest.approx(20e-12)
    assert datasheet.spice_number("50k", "x") == pytest.approx(50e3)
    assert datasheet.spice_number("1meg", "x") == pytest.approx(1e6)
    assert datasheet.spice_number("0.6", "x") == 0.6
    with pytest.raises(DatasheetError, match="not a SPICE value"):
        datasheet.spice_number("2kk", "x")


def test_shown_digits():
    assert datasheet.show(20.003) == "20.00"
    assert datasheet.show(5.9532) == "5.953"
    assert datasheet.show(0.00735921) == "0.007359"
    assert datasheet.show(2393.4, 3) == "2393"
    assert datasheet.show(75.0) == "75"
    assert datasheet.show(-12.198) == "-12.20"


def test_span_of_typical_values():
    assert datasheet.span([2.416, 3.118]) == "2.416 to 3.118"
    assert datasheet.span([3.118, 2.416]) == "2.416 to 3.118"
    assert datasheet.span([-0.788421, -0.788513]) == "-0.7885"


# ------------------------------------------------ minimum, typical, maximum

def test_least_typical_greatest(values):
    least, typical, greatest, unit = datasheet.characteristic(values, "function", {"range_hi": 0})
    assert (least, greatest, unit) == (-12.198, 9.55264, "%")
    assert typical == [-0.788421]


def test_extremes_in_either_order(tmp_path, values):
    for rows in (values, reversed_values(tmp_path)):
        least, typical, greatest, _ = datasheet.characteristic(rows, "phase_margin")
        assert (least, greatest) == (69.8562, 99.4794)
        assert sorted(typical) == [76.0316, 95.9017]


def test_selected_condition(values):
    assert datasheet.characteristic(values, "startup", {"ramp_us": 1})[::2] == (2.73547, 5.356)
    assert datasheet.characteristic(values, "startup", {"ramp_us": 1000})[::2] == (0.0, 0.0)


def test_missing_row_fails(values):
    with pytest.raises(DatasheetError, match="no value of row zt_mid"):
        datasheet.characteristic(values, "zt_mid")


def test_missing_condition_fails(values):
    with pytest.raises(DatasheetError, match="range_hi"):
        datasheet.characteristic(values, "zt_lo", {"range_hi": 1})


def test_row_without_typical_fails(values):
    without = [value for value in values if value["corner"] != "tt"]
    with pytest.raises(DatasheetError, match="no tt value of row flatness"):
        datasheet.characteristic(without, "flatness")


LABELS = {bench: "pura_core extracted, pura_bias and pura_rout schematic"
          for bench in ("tia", "ac", "ratio", "stab", "noise", "toggle")}
LABELS |= {"startup": "pura_bias schematic", "model": "model, blocks pura_core extracted"}


def test_table_has_every_line(values, specs):
    rows = datasheet.characteristics_table(values, specs, LABELS)
    assert len(rows) == len(datasheet.LINES)
    table = {(row[0], row[1]): row for row in rows}
    zt_lo = table[("Transimpedance, 6 kOhm range", "1 kHz, into the load")]
    assert zt_lo[2:9] == ["5.953", "5.953", "5.953", "kOhm", "5.82 to 6.18",
                          "pura_core extracted, pura_bias and pura_rout schematic", "`zt_lo`"]
    noise = table[("Output noise, 60 kOhm range", "100 Hz to 10 kHz, 0 and 70 C")]
    assert noise[3] == "16.76 to 19.31"
    assert noise[6] == "at most 35, stretch at most 25"
    startup = table[("Start-up time", "1 us supply ramp")]
    assert startup[2:5] == ["2.735", "3.565", "5.356"]
    assert startup[7] == "pura_bias schematic"
    mismatch = table[("Range ratio under mismatch", "30 samples, mean +/- 3 sigma")]
    assert mismatch[2:5] == ["20.00", "", "20.10"]


def test_table_fails_on_a_missing_row(values, specs):
    without = [value for value in values if value["row"] != "model_noise"]
    with pytest.raises(DatasheetError, match="model_noise"):
        datasheet.characteristics_table(without, specs, LABELS)


def test_table_fails_on_a_bench_without_netlist(values, specs):
    labels = {bench: label for bench, label in LABELS.items() if bench != "stab"}
    with pytest.raises(DatasheetError, match="no netlist of bench stab"):
        datasheet.characteristics_table(values, specs, labels)


def test_limits():
    assert datasheet.limit_text({"name": "a", "min": 19.7, "max": 20.3}) == "19.7 to 20.3"
    assert datasheet.limit_text({"name": "a", "max": 0.5}) == "at most 0.5"
    assert datasheet.limit_text({"name": "a", "min": 55.0}) == "at least 55"
    with pytest.raises(DatasheetError, match="no limit"):
        datasheet.limit_text({"name": "a"})


# ------------------------------------------------ missing and garbled files

def test_missing_values_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="values.csv is missing"):
        datasheet.read_values(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.read_text().replace("5.9532,kOhm", "5.95.32,kOhm", 1))
    with pytest.raises(DatasheetError, match="line 8: '5.95.32' is not a number"):
        datasheet.read_values(path)


def test_short_line_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.read_text().replace(",dB,schematic\n", ",dB\n", 1))
    with pytest.raises(DatasheetError, match="4 fields, not 5"):
        datasheet.read_values(path)


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.read_text().replace("row,where", "row,condition", 1))
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_values(path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(DatasheetError, match="report.json is missing: run signoff run signoff/pura.toml"):
        datasheet.read_report(tmp_path, "signoff/pura.toml")


def test_report_without_inputs_fails(tmp_path):
    report = json.loads(REPORT.read_text())
    del report["inputs"]
    (tmp_path / "report.json").write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="no 'inputs'"):
        datasheet.read_report(tmp_path, "signoff/pura.toml")


def test_build_without_signoff_run_keeps_the_datasheet(tmp_path, monkeypatch, capsys):
    document = tmp_path / datasheet.DOC
    document.parent.mkdir(parents=True)
    document.write_text("last good datasheet\n")
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    assert datasheet.main() == 1
    assert "report.json is missing" in capsys.readouterr().err
    assert document.read_text() == "last good datasheet\n"


# ------------------------------------------------ generated file

def test_header_names_the_command():
    text = datasheet.compose(["## 1. Description", "", "PURA senses a coil."])
    lines = text.splitlines()
    assert lines[0].startswith("<!-- ")
    assert "Generated by python3 -m pura.datasheet (make datasheet); do not edit." in lines[3]
    assert lines[3].endswith("-->")
    assert "datasheet.md" in lines[1]
    assert lines[5:7] == ["# PURA telecoil front end", ""]
    assert text.endswith("PURA senses a coil.\n")


def test_note_only_for_the_run_of_the_block_before_the_modes():
    commit, text = datasheet.OLD_BLOCK
    assert datasheet.block_note({"run_commit": commit}) == [text, ""]
    assert datasheet.block_note({"run_commit": "1234567"}) == []


def test_committed_datasheet_carries_the_note_of_its_run():
    text = (datasheet.ROOT / datasheet.DOC).read_text()
    runs = re.findall(r"made on commit ([0-9a-f]{7,40})\.", text)
    assert len(runs) == 1
    commit, note = datasheet.OLD_BLOCK
    lines = text.splitlines()
    title = lines.index("# PURA telecoil front end")
    if runs[0] == commit:
        assert lines[title + 1:title + 4] == ["", note, ""]
    else:
        assert note not in text


def test_table_columns_line_up():
    lines = datasheet.markdown_table(["Pin", "Function"], [["VDD", "Supply"], ["RANGE", "Range select"]])
    assert lines == ["| Pin   | Function     |",
                     "|-------|--------------|",
                     "| VDD   | Supply       |",
                     "| RANGE | Range select |",
                     ""]


# ------------------------------------------------ sign-off run against the tree

def tree(tmp_path, files):
    for name, text in files.items():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(text)
    return {"inputs": {name: hashlib.sha256(text.encode()).hexdigest() for name, text in files.items()}}


def test_unchanged_inputs(tmp_path):
    report = tree(tmp_path, {"spice/pura.spice": "a", "benches/ac.sp": "b"})
    assert datasheet.check_inputs([report], tmp_path) == []


def test_changed_bench_is_listed(tmp_path):
    report = tree(tmp_path, {"spice/pura.spice": "a", "benches/ac.sp": "b"})
    (tmp_path / "benches/ac.sp").write_text("c")
    assert datasheet.check_inputs([report], tmp_path) == ["benches/ac.sp"]


def test_changed_circuit_fails(tmp_path):
    report = tree(tmp_path, {"spice/pura_ota.spice": "a", "benches/ac.sp": "b"})
    report["inputs"]["benches/../spice/pura_ota.spice"] = report["inputs"].pop("spice/pura_ota.spice")
    (tmp_path / "spice/pura_ota.spice").write_text("changed")
    with pytest.raises(DatasheetError, match="spice/pura_ota.spice"):
        datasheet.check_inputs([report], tmp_path)


def test_redrawn_gds_is_not_compared(tmp_path):
    report = tree(tmp_path, {str(datasheet.GDS): "first drawing"})
    (tmp_path / datasheet.GDS).write_text("second drawing")
    assert datasheet.check_inputs([report], tmp_path) == []


def test_extractions_must_match(tmp_path):
    for folder, text in (("own", "X0 a b\n"), ("signoff", "X0 a b\n")):
        (tmp_path / folder / "netlists").mkdir(parents=True)
        (tmp_path / folder / "netlists" / "pura_core.spice").write_text(text)
    datasheet.same_extraction(tmp_path / "own", tmp_path / "signoff")
    (tmp_path / "signoff" / "netlists" / "pura_core.spice").write_text("X0 a c\n")
    with pytest.raises(DatasheetError, match="differs"):
        datasheet.same_extraction(tmp_path / "own", tmp_path / "signoff")


# ------------------------------------------------ own runs

def run_folder(out, bench, name, log):
    folder = out / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    return folder


def test_runs_by_condition(tmp_path):
    for range_hi in ("0.0", "1.0"):
        run_folder(tmp_path, "outz", f"tt_lcoil_0.9_range_hi_{range_hi}",
                   f"icell_ua = 45.1\nzout_kohm = {4 + float(range_hi)}\nzout_deg = -1\n")
    runs = datasheet.collect_runs(tmp_path, "outz", {"range_hi": (0, 1), "lcoil": (0.9,)})
    assert runs[(1, 0.9)][1]["zout_kohm"] == 5.0
    assert runs[(0, 0.9)][1]["zout_kohm"] == 4.0


def test_missing_run_fails(tmp_path):
    run_folder(tmp_path, "outz", "tt_lcoil_0.9_range_hi_0.0", "icell_ua = 45\nzout_kohm = 4\nzout_deg = -1\n")
    with pytest.raises(DatasheetError, match="no tt run at range_hi=1, lcoil=0.9"):
        datasheet.collect_runs(tmp_path, "outz", {"range_hi": (0, 1), "lcoil": (0.9,)})


@pytest.mark.parametrize("log", ["icell_ua = 0.31\nzout_kohm = 4\nzout_deg = -1\n",
                                 "icell_ua = -45\nzout_kohm = 4\nzout_deg = -1\n",
                                 "iref_ua = 2\nzout_kohm = 4\nzout_deg = -1\n"])
def test_dead_reference_fails(tmp_path, log):
    run_folder(tmp_path, "outz", "tt_lcoil_0.9_range_hi_0.0", log)
    with pytest.raises(DatasheetError, match="reference is dead"):
        datasheet.collect_runs(tmp_path, "outz", {"range_hi": (0,), "lcoil": (0.9,)})


def test_startup_judged_by_its_own_reference(tmp_path):
    folder = run_folder(tmp_path, "startup", "tt_ramp_us_1", "iref_ua = 2.1\nt_on_us = 3\nvdd95_us = 5.9\n")
    (folder / "startup.dat").write_text("")
    assert datasheet.collect_runs(tmp_path, "startup", {"ramp_us": (1,)})[(1,)][1]["t_on_us"] == 3
    (folder / "run.log").write_text("iref_ua = 0.02\n")
    with pytest.raises(DatasheetError, match="reference is dead"):
        datasheet.collect_runs(tmp_path, "startup", {"ramp_us": (1,)})


def test_missing_figure_or_file_fails(tmp_path):
    run_folder(tmp_path, "ac", "tt_lcoil_0.5_range_hi_0.0", "icell_ua = 45\nzt_kohm = 5.95\nflat_db = 0.007\n")
    with pytest.raises(DatasheetError, match="ac.dat missing"):
        datasheet.collect_runs(tmp_path, "ac", {"range_hi": (0,), "lcoil": (0.5,)})


def test_run_at_other_conditions_fails(tmp_path):
    run_folder(tmp_path, "noise", "tt_lcoil_0.5_range_hi_0.0_temp_70", "icell_ua = 45\nvn_uv = 3.1\n")
    with pytest.raises(DatasheetError, match="exactly the conditions"):
        datasheet.collect_runs(tmp_path, "noise", {"range_hi": (0,), "lcoil": (0.5,)})


# ------------------------------------------------ faults, crossings, notes

def test_fault_table():
    report = json.loads(REPORT.read_text())
    configs = {"pura": {"fault": [{"name": "short_mirror_loads", "fails": "spec:ratio_budget"},
                                  {"name": "no_startup_leg", "fails": "spec:startup"}]}}
    rows = datasheet.fault_rows({"pura": report}, configs)
    assert rows[0][:4] == ["`short_mirror_loads`", "pura", "ratio_budget", "pass"]
    assert rows[0][4].startswith("0.496338 dB (at most 0.3) at ff")
    assert "see /" not in rows[1][4]


def test_fault_without_result_fails():
    report = json.loads(REPORT.read_text())
    configs = {"pura": {"fault": [{"name": "open_cascode", "fails": "spec:startup"}]}}
    with pytest.raises(DatasheetError, match="no result for fault open_cascode"):
        datasheet.fault_rows({"pura": report}, configs)


CROSSINGS = """Crossings
=========

Run by ``make crossings`` on commit 1a2b3c4.

.. list-table::
   :header-rows: 1

   * - Condition
     - PM 6k (deg)
     - Zt error (%)
   * - ss, 1.1 V
     - 80.2
     - 10.4
   * - ff, 1.6 V
     - 68.3
     - -15.3
   * - tt, 1.3 V
     - 75.4
     - -2.19

3. Result
---------

Every block works at every crossing.
"""


def test_crossing_worst_in_either_order(tmp_path):
    path = tmp_path / "crossings.rst"
    path.write_text(CROSSINGS)
    commit, count, worst, result = datasheet.crossings_summary(path)
    assert (commit, count, result) == ("1a2b3c4", 3, "Every block works at every crossing.")
    assert worst == [("PM 6k (deg)", "68.3", "ff, 1.6 V"), ("Zt error (%)", "-15.3", "ff, 1.6 V")]
    header, rows = datasheet.list_tables(CROSSINGS, "x")[0]
    flipped = datasheet.crossing_worst([(header, list(reversed(rows)))], "x")
    assert flipped == worst


def test_crossing_without_figure_is_shown(tmp_path):
    tables = datasheet.list_tables(CROSSINGS.replace("     - 75.4", "     - no figure"), "x")
    assert datasheet.crossing_worst(tables, "x")[0] == ("PM 6k (deg)", "no figure", "tt, 1.3 V")


def test_garbled_crossing_fails():
    tables = datasheet.list_tables(CROSSINGS.replace("     - 75.4", "     - 75,4"), "x")
    with pytest.raises(DatasheetError, match="'75,4' is not a number"):
        datasheet.crossing_worst(tables, "x")


def test_unknown_crossing_column_fails():
    tables = datasheet.list_tables(CROSSINGS.replace("PM 6k (deg)", "Slew (V/us)"), "x")
    with pytest.raises(DatasheetError, match="unknown column"):
        datasheet.crossing_worst(tables, "x")


NOTES = """4. Loop
-------

Text.

5. Mismatch
-----------

From ``make mismatch`` on commit 5d6e7f8.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
   * - Range ratio
     - 20.06 dB

6. Layout
---------

.. list-table::
   :header-rows: 1

   * - Layer
     - Use
   * - met4
     - none
"""


def test_mismatch_section(tmp_path):
    path = tmp_path / "notes.rst"
    path.write_text(NOTES)
    assert datasheet.mismatch_table(path) == ("5d6e7f8", (["Figure", "Mean"], [["Range ratio", "20.06 dB"]]))


def test_notes_without_section_fails(tmp_path):
    path = tmp_path / "notes.rst"
    path.write_text("4. Loop\n-------\n\nText.\n")
    with pytest.raises(DatasheetError, match="no section 5"):
        datasheet.mismatch_table(path)


def test_project_crossings_and_notes_read():
    commit, count, worst, _ = datasheet.crossings_summary(datasheet.ROOT / datasheet.CROSSINGS)
    assert count > 0 and len(worst) == len(datasheet.CROSSING_WORST)
    datasheet.mismatch_table(datasheet.ROOT / datasheet.NOTES)


def test_pins_of_the_top_level():
    assert datasheet.top_pins(datasheet.ROOT / "spice/pura.spice") == list(datasheet.PINS)


# ------------------------------------------------ netlists of a run

EXTRACTED = """* pura_core, extracted by Magic
.subckt pura_core VDD VSS
X0 a b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends
"""
BIAS = """* pura_bias
.subckt pura_bias VDD VSS IREF
* bias mirror
XMP1 a a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
.ends pura_bias
"""


def cells_file(folder, bench, run, *blocks):
    path = folder / "spec" / bench / run / "cells.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* The cells of bench {bench}\n" + "".join(blocks))
    return path


def test_cells_of_a_run(tmp_path):
    path = cells_file(tmp_path, "tia", "tt", EXTRACTED, BIAS)
    assert datasheet.bench_cells(path) == {"pura_core": "extracted", "pura_bias": "schematic"}
    assert datasheet.cells_text(datasheet.bench_cells(path)) == "pura_core extracted, pura_bias schematic"
    assert datasheet.cells_text({"c": "extracted", "a": "extracted", "b": "extracted"}) == "a, b and c extracted"


def test_cells_file_without_its_title_fails(tmp_path):
    path = cells_file(tmp_path, "tia", "tt", EXTRACTED)
    path.write_text(EXTRACTED)
    with pytest.raises(DatasheetError, match="The cells of bench"):
        datasheet.bench_cells(path)


def test_cells_file_naming_no_cell_fails(tmp_path):
    path = cells_file(tmp_path, "tia", "tt", ".subckt pura_core A B\n.ends\n")
    with pytest.raises(DatasheetError, match="names no cell"):
        datasheet.bench_cells(path)


def test_runs_of_a_bench_must_agree(tmp_path):
    cells_file(tmp_path, "ac", "tt_a", EXTRACTED, BIAS)
    cells_file(tmp_path, "ac", "tt_b", EXTRACTED.replace(", extracted by Magic", ""), BIAS)
    with pytest.raises(DatasheetError, match="different netlists"):
        datasheet.run_cells(tmp_path, "ac")


SPECS = {"zt_lo": {"name": "zt_lo", "figure": "ac.zt_kohm"}, "model_noise": {"name": "model_noise", "figure": "model.noise_err_db"}}


def values_of(netlist):
    return [{"row": "zt_lo", "netlist": netlist}, {"row": "model_noise", "netlist": netlist}]


def test_labels_of_a_run_with_a_schematic_block(tmp_path):
    cells_file(tmp_path, "ac", "tt_lcoil_0.5", EXTRACTED, BIAS)
    cells_file(tmp_path, "model", "tt", EXTRACTED, BIAS)
    labels = datasheet.netlist_labels(tmp_path, values_of("schematic"), SPECS)
    assert labels == {"ac": "pura_core extracted, pura_bias schematic",
                      "model": "model, blocks pura_core extracted, pura_bias schematic"}


def test_labels_of_a_run_on_layouts_only(tmp_path):
    cells_file(tmp_path, "ac", "tt_lcoil_0.5", EXTRACTED, BIAS.replace("* pura_bias", "* pura_bias, extracted by Magic"))
    cells_file(tmp_path, "model", "tt", EXTRACTED)
    labels = datasheet.netlist_labels(tmp_path, values_of("configured"), SPECS)
    assert labels["ac"] == "pura_bias and pura_core extracted"


@pytest.mark.parametrize("netlist, bias", [("configured", BIAS), ("schematic", BIAS.replace("* pura_bias", "* pura_bias, extracted by Magic"))])
def test_labels_that_contradict_values_fail(tmp_path, netlist, bias):
    cells_file(tmp_path, "ac", "tt_lcoil_0.5", EXTRACTED, bias)
    cells_file(tmp_path, "model", "tt", EXTRACTED, bias)
    with pytest.raises(DatasheetError, match="values.csv says"):
        datasheet.netlist_labels(tmp_path, values_of(netlist), SPECS)


# ------------------------------------------------ the run's commit and the model's code

def test_run_commit(tmp_path):
    path = tmp_path / "commit"
    path.write_text("commit 565906bd0c\nuncommitted pura/model.py\nuncommitted benches/model/ota.sp\n")
    assert datasheet.run_commit(path) == ("565906bd0c", ["benches/model/ota.sp", "pura/model.py"])


@pytest.mark.parametrize("text, message", [("uncommitted pura/model.py\n", "names no commit"),
                                           ("commit 565906b\nmodel changed\n", "line 2"),
                                           ("commit \n", "line 1")])
def test_garbled_run_commit_fails(tmp_path, text, message):
    path = tmp_path / "commit"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.run_commit(path)


def test_missing_run_commit_fails(tmp_path):
    with pytest.raises(DatasheetError, match="make signoff"):
        datasheet.run_commit(tmp_path / "commit")


def git(root, *arguments):
    subprocess.run(["git", "-C", str(root), "-c", "user.name=test", "-c", "user.email=test@localhost", *arguments],
                   check=True, capture_output=True)


@pytest.fixture
def repository(tmp_path):
    for name, text in {"pura/model.py": "GAIN = 1\n", "benches/model/ota.sp": "ota\n", "spice/pura.spice": "top\n"}.items():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(text)
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "run")
    return tmp_path


def head(root):
    return subprocess.run(["git", "-C", str(root), "rev-parse", "HEAD"], check=True, capture_output=True,
                          text=True).stdout.strip()


def test_model_code_unchanged(repository):
    assert datasheet.model_code_changes(repository, head(repository)) == {}


def test_changed_model_file_is_named(repository):
    commit = head(repository)
    (repository / "pura/model.py").write_text("GAIN = 2\n")
    (repository / "pura/extra.py").write_text("\n")
    (repository / "spice/pura.spice").write_text("changed top\n")
    assert datasheet.model_code_changes(repository, commit) == {"pura/extra.py": "added since the run",
                                                                "pura/model.py": "changed since the run"}


def test_model_file_committed_after_the_run_is_named(repository):
    commit = head(repository)
    (repository / "benches/model/ota.sp").write_text("ota, changed\n")
    git(repository, "commit", "-q", "-a", "-m", "later")
    assert datasheet.model_code_changes(repository, commit) == {"benches/model/ota.sp": "changed since the run"}


def test_model_file_uncommitted_at_the_run_is_named(repository):
    found = datasheet.model_code_changes(repository, head(repository), ["pura/blocks.py", "spice/pura.spice"])
    assert found == {"pura/blocks.py": "uncommitted when the run was made"}


def test_unknown_run_commit_fails(repository):
    with pytest.raises(DatasheetError, match="git diff"):
        datasheet.model_code_changes(repository, "0123456789abcdef")


# ------------------------------------------------ the hard block's views

def top_gds(path, pins, width=200.0, height=150.0):
    """A tiny top cell pura with a leaf, a boundary and the given (name, metal, box) pins."""
    layout = db.Layout()
    layout.dbu = 0.001
    top, leaf = layout.create_cell("pura"), layout.create_cell("pura_core")
    leaf.shapes(layout.layer(68, 20)).insert(db.DBox(10, 10, 50, 50))
    top.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(db.DVector(20, 20))))
    top.shapes(layout.layer(71, 20)).insert(db.DBox(0, 0, width, height))
    for name, metal, (x1, y1, x2, y2) in pins:
        number = {"met3": 70, "met4": 71}[metal]
        top.shapes(layout.layer(number, 16)).insert(db.DBox(x1, y1, x2, y2))
        top.shapes(layout.layer(number, 5)).insert(db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))
    layout.write(str(path))
    return path


PIN_BOXES = [("VDD", "met4", (0, 140, 4, 150)), ("VSS", "met4", (196, 140, 200, 150)),
             ("VREF", "met3", (0, 20, 2, 24)), ("TIN", "met3", (0, 40, 2, 44)),
             ("OUT", "met3", (0, 60, 2, 64)), ("RANGE", "met3", (198, 20, 200, 24)),
             ("AUTO", "met3", (198, 30, 200, 34)), ("EN", "met3", (198, 40, 200, 44)),
             ("CLK", "met3", (198, 50, 200, 54)), ("RANGE_ACT", "met3", (198, 60, 200, 64))]


def test_hard_block_size_and_pins(tmp_path):
    width, height, pins, children = datasheet.hard_block(top_gds(tmp_path / "pura.gds", PIN_BOXES))
    assert (width, height) == pytest.approx((200.0, 150.0))
    assert children == ["pura_core"]
    found = {name: (metal, (box.left, box.bottom, box.right, box.top), edge) for name, metal, box, edge in pins}
    assert found["TIN"] == ("met3", (0, 40, 2, 44), "left")
    assert found["RANGE"][2] == "right"
    assert found["VDD"] == ("met4", (0, 140, 4, 150), "left and top")
    ordered = datasheet.check_pins(pins, datasheet.PINS, "pura.gds")
    assert [name for name, *_ in ordered] == list(datasheet.PINS)


def test_label_without_pin_shape_fails(tmp_path):
    path = top_gds(tmp_path / "pura.gds", PIN_BOXES)
    layout = db.Layout()
    layout.read(str(path))
    layout.cell("pura").shapes(layout.layer(70, 5)).insert(db.DText("OUT", db.DTrans(db.DVector(100, 75))))
    layout.write(str(path))
    with pytest.raises(DatasheetError, match="label OUT on met3 lies on no pin shape"):
        datasheet.hard_block(path)


def test_missing_and_doubled_pins_fail(tmp_path):
    pins = [pin for pin in PIN_BOXES if pin[0] != "RANGE"] + [("TIN", "met4", (100, 0, 104, 2))]
    _, _, found, _ = datasheet.hard_block(top_gds(tmp_path / "pura.gds", pins))
    with pytest.raises(DatasheetError, match="no pin for RANGE; more than one pin for TIN"):
        datasheet.check_pins(found, datasheet.PINS, "pura.gds")


def test_gds_without_top_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("pura_core").shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "pura.gds"))
    with pytest.raises(DatasheetError, match="no cell pura"):
        datasheet.hard_block(tmp_path / "pura.gds")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(DatasheetError, match="pura.gds is missing"):
        datasheet.hard_block(tmp_path / "pura.gds")


def views_tree(root, skip=None):
    for name in ("spice/pura.spice", "spice/pura_core.spice", "build/gds/pura.gds", "build/lef/pura.lef",
                 "verilog/pura.v", "build/signoff/pura_top/netlists/pura.spice", "pura/model.py"):
        if name != skip:
            (root / name).parent.mkdir(parents=True, exist_ok=True)
            (root / name).write_text("view\n")


def test_every_view_listed(tmp_path):
    views_tree(tmp_path)
    found = dict(datasheet.view_files(tmp_path))
    assert found["SPICE"] == ["spice/pura.spice", "spice/pura_core.spice"]
    assert found["LEF"] == ["build/lef/pura.lef"]
    assert list(found) == [view for view, _ in datasheet.VIEWS]


def test_missing_view_fails(tmp_path):
    views_tree(tmp_path, skip="verilog/pura.v")
    with pytest.raises(DatasheetError, match="Verilog view"):
        datasheet.view_files(tmp_path)


# ------------------------------------------------ model agreement

def test_agreement_from_the_breakdown():
    breakdown = {0: {"ota": 0.8 ** 0.5, "string": 0.15 ** 0.5, "load": 0.05 ** 0.5},
                 1: {"ota": 0.96 ** 0.5, "string": 0.04 ** 0.5, "load": 0.0}}
    text = datasheet.agreement(breakdown)
    assert "96% of the output noise power in the 60 kOhm range and 80% in the 6 kOhm range" in text
    assert f"({-10 * np.log10(0.85):.2f} dB at tt)" in text


def test_agreement_without_an_ota_term_fails():
    with pytest.raises(DatasheetError, match="no ota or string term"):
        datasheet.agreement({0: {"string": 1.0}, 1: {"ota": 1.0, "string": 0.1}})


def provenance_facts(changes):
    return {"reports": {"pura": {"version": "1.6c", "verdict": "PASS"}}, "run_commit": "565906b",
            "model_changes": changes, "changed": [], "tree": "commit ff6767c", "open": [],
            "corners": {"tt": {}, "ss": {}, "ff": {}}, "values": [{"row": "zt_lo", "netlist": "schematic"}]}


def test_provenance_names_a_changed_model_file():
    text = datasheet.provenance(provenance_facts({"pura/model.py": "changed since the run"}))
    assert "made on commit 565906b" in text
    assert "differ from commit 565906b in pura/model.py (changed since the run)" in text
    assert "marks 1 row as simulated with a block on its schematic" in text


def test_provenance_of_unchanged_model_code():
    text = datasheet.provenance(provenance_facts({}))
    assert "(pura/ and benches/model/), which the sign-off does not record, equal those of commit 565906b" in text
