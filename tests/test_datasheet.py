import json
import pathlib
import shutil

import pytest

from bolster_ring import datasheet

CASE = pathlib.Path(__file__).parent / "cases" / "datasheet"


def copy_case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def table_of(root, run="run 1"):
    name, corners, table, _ = datasheet.rows(root / "run" / "report.json", run, root)
    return name, corners, {row["name"]: row for row in table}


def test_rows_of_a_known_report():
    name, corners, rows = table_of(CASE)
    assert name == "sheet"
    assert corners == ["tt", "slow", "fast"]
    assert list(rows) == ["fmax", "offset", "bandwidth", "duty", "bandwidth_stretch", "start", "failures",
                          "slack", "count"]

    assert rows["fmax"]["corners"] == {"tt": "1050", "slow": "990.2 (missed)", "fast": "1200"}
    assert rows["fmax"]["limit"] == "at least 1000"
    assert rows["fmax"]["status"] == "unmet"
    assert rows["offset"]["corners"] == {"tt": "-1.25", "slow": "-6.5 (missed)", "fast": "5.5 (missed)"}
    assert rows["offset"]["limit"] == "-5 to 5"
    assert rows["offset"]["status"] == "unmet, pending"
    assert rows["bandwidth"]["status"] == "met"
    assert rows["bandwidth_stretch"]["limit"] == "stretch, at most 3.2"
    assert rows["bandwidth_stretch"]["corners"]["slow"] == "3.3 (missed)"
    assert rows["bandwidth_stretch"]["status"] == "stretch, missed"
    assert rows["start"]["limit"] == "reported"
    assert rows["start"]["status"] == "reported"
    assert rows["count"]["limit"] == "exactly 20"
    assert all(row["run"] == "run 1" for row in rows.values())


def test_kind_follows_the_bench():
    _, _, rows = table_of(CASE)
    assert rows["fmax"]["kind"] == "extracted (osc)"
    assert rows["offset"]["kind"] == "schematic"
    assert rows["bandwidth"]["kind"] == "model"
    assert rows["failures"]["kind"] == "digital"
    assert rows["slack"]["kind"] == "digital"


def test_samples_at_the_typical_corner_only():
    _, _, rows = table_of(CASE)
    assert rows["duty"]["corners"] == {"tt": "49.25 to 53.5, 3 of 3 samples", "slow": "", "fast": ""}
    assert rows["duty"]["status"] == "met"
    assert rows["failures"]["corners"] == {"tt": "0", "slow": "", "fast": ""}


def test_sample_range_in_either_order(tmp_path):
    root = copy_case(tmp_path)
    values = root / "run" / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    duty = [line for line in lines if line.startswith("duty,")]
    others = [line for line in lines if not line.startswith("duty,")]
    values.write_text("\n".join(others + duty[::-1]) + "\n")
    _, _, rows = table_of(root)
    assert rows["duty"]["corners"]["tt"] == "49.25 to 53.5, 3 of 3 samples"


def test_too_few_samples_is_not_run(tmp_path):
    root = copy_case(tmp_path)
    values = root / "run" / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines()
                                if not line.startswith("duty,tt sample 3")) + "\n")
    _, _, rows = table_of(root)
    assert rows["duty"]["corners"]["tt"] == "51 to 53.5, 2 of 3 samples"
    assert rows["duty"]["status"] == "not run at tt"


def test_a_missing_figure_is_never_a_pass():
    _, _, rows = table_of(CASE)
    # the report's item passed, but the fast corner left no figure
    assert rows["count"]["corners"] == {"tt": "20", "slow": "20", "fast": "not run"}
    assert rows["count"]["status"] == "not run at fast"
    assert rows["slack"]["corners"]["tt"] == "not run"
    assert rows["slack"]["status"] == "not run at tt"


def test_a_row_that_signoff_did_not_judge(tmp_path):
    root = copy_case(tmp_path)
    report = root / "run" / "report.json"
    data = json.loads(report.read_text())
    data["checks"]["spec"]["items"] = [item for item in data["checks"]["spec"]["items"]
                                       if item["name"] != "bandwidth"]
    report.write_text(json.dumps(data))
    _, _, rows = table_of(root)
    assert rows["bandwidth"]["status"] == "not judged"


def test_missed_marks_follow_the_bound():
    assert datasheet.cell_text({"min": 10}, [("tt", 9.5)], None) == "9.5 (missed)"
    assert datasheet.cell_text({"min": 10}, [("tt", 10.5)], None) == "10.5"
    assert datasheet.cell_text({"max": 10}, [("tt", 10.5)], None) == "10.5 (missed)"
    assert datasheet.cell_text({"max": -35}, [("tt", -49.2)], None) == "-49.2"
    assert datasheet.cell_text({"max": -35}, [("tt", -30.0)], None) == "-30 (missed)"


def test_missing_report(tmp_path):
    with pytest.raises(datasheet.SheetError, match="report missing"):
        datasheet.rows(tmp_path / "report.json", "run", CASE)


def test_garbled_report(tmp_path):
    root = copy_case(tmp_path)
    report = root / "run" / "report.json"
    report.write_text(report.read_text()[:200])
    with pytest.raises(datasheet.SheetError, match="not JSON"):
        table_of(root)
    report.write_text(json.dumps({"name": "sheet", "checks": {}}))
    with pytest.raises(datasheet.SheetError, match="spec check"):
        table_of(root)


def test_missing_or_garbled_figures(tmp_path):
    root = copy_case(tmp_path)
    values = root / "run" / "spec" / "values.csv"
    values.write_text(values.read_text() + "fmax,tt,fast,MHz,schematic\n")
    with pytest.raises(datasheet.SheetError, match="line 23"):
        table_of(root)
    values.unlink()
    with pytest.raises(datasheet.SheetError, match="figures missing"):
        table_of(root)


def test_unknown_configuration(tmp_path):
    root = copy_case(tmp_path)
    (root / "signoff" / "sheet.toml").unlink()
    with pytest.raises(datasheet.SheetError, match="configuration missing"):
        table_of(root)


def test_sheet_between_markers(tmp_path):
    root = copy_case(tmp_path)
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(f"# Sheet\n\nBefore.\n\n{datasheet.BEGIN}\nold table\n{datasheet.END}\n\nAfter.\n")
    datasheet.main([str(root / "run" / "report.json"), "--run", "run 7", "--sheet", str(sheet),
                    "--root", str(root)])
    text = sheet.read_text()
    assert "old table" not in text
    assert text.startswith("# Sheet\n\nBefore.\n")
    assert text.endswith(f"{datasheet.END}\n\nAfter.\n")
    assert "with the figures of run 7." in text
    assert "| fmax | top of the range | at least 1000 | 1050 | 990.2 (missed) | 1200 | MHz |" in text
    assert "duty cycle \\| mismatch" in text
    assert "| offset | unmet, pending | offset of the input pair |" in text
    assert "| slack | not run at tt | none given |" in text
    assert "The layout of osc covers 1,234 um2" in text


def test_sheet_without_markers(tmp_path):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("# Sheet\n")
    with pytest.raises(SystemExit, match="marker"):
        datasheet.main([str(CASE / "run" / "report.json"), "--run", "r", "--sheet", str(sheet),
                        "--root", str(CASE)])


def test_sequence_timing_of_the_datasheet_follows_the_rtl():
    constants = datasheet.controller_constants()
    text = datasheet.SHEET.read_text()
    for row in datasheet.calibration_rows(constants):
        assert row in text
    c = constants
    phrases = [
        f"After {c['BiasCycles']} cycles ({c['BiasCycles'] / 50:g} us) the controller sets bias_ready",
        f"preceded by {c['SettleCycles']} cycles of settling",
        f"the first range whose count reaches {c['RangeTarget']} is kept",
        f"round({c['KTarget']}/d), clamped to {c['CodeMin']} to {c['CodeMax']}",
        f"A d below {c['DFloor']} also raises cal_error and keeps the default code {c['CodeDefault']}",
        f"applied for {c['HoldCycles']} cycles",
        f"{c['LockWindows']} consecutive {c['LockCycles']}-cycle windows".replace("4 ", "four "),
        f"at the {c['LockSlips']}th slip".replace("8th", "eighth"),
        f"| exit | div_rstb high | rising | {c['RingStartCycles']} |",
        f"Slip is ignored for the first {c['SlipIgnoreCycles']} cycles",
    ]
    for phrase in phrases:
        assert phrase in text, phrase


def test_calibration_rows_of_known_constants():
    constants = {"BiasCycles": 50, "SettleCycles": 10, "SearchCycles": 90, "TrimCycles": 400, "Bands": 8,
                 "Ranges": 2, "CodeMax": 31, "HoldCycles": 20, "LockWindows": 2, "LockCycles": 32}
    rows = datasheet.calibration_rows(constants, fref=10e6)
    assert rows[0] == "| bias wait | | 50 | 5.0 us |"
    assert rows[1] == "| range search | 1 to 2 of 90 | 100 to 200 | 10.0 to 20.0 us |"
    assert rows[2] == "| band search | 3 to 5 of 90 | 300 to 500 | 30.0 to 50.0 us |"
    assert rows[3] == "| pump trim | 2 of 400, 4 with a band step | 820 or 1640 | 82.0 or 164.0 us |"
    assert rows[5] == "| preset hold | | 21 | 2.1 us |"


def test_constants_of_a_file(tmp_path):
    path = tmp_path / "ctrl.sv"
    path.write_text("localparam int unsigned HoldCycles = 150;\nlocalparam int LockLowMultiple = -1;\n"
                    "localparam logic [2:0] AddrN = 3'd0;\n")
    assert datasheet.controller_constants([path]) == {"HoldCycles": 150, "LockLowMultiple": -1}


def test_loop_figures_name_their_run():
    configuration = {"bench": [{"name": "loop", "cell": ["pll_cp", "pll_vco"]}],
                     "library": {"cells": ["pll_cp", "pll_vco"]}, "cell": [{"name": "pll_vco", "layout": "x.mag"}]}
    assert datasheet.figure_kind("loop.lock_us", "loop", configuration, pathlib.Path(".")).startswith("settling run")
    assert datasheet.figure_kind("loop.spur_dbc", "loop", configuration, pathlib.Path(".")) == \
        "transistor run: extracted (pll_vco)"
